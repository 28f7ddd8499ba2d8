/* A small flip-flop for the datasheet reader. Every table is linear in its
   indices, so a reading at 53 ps and 3.6 fF has an exact value. */
library ("flop_case") {
    cell ("small_ff") {
        area : 20.5;
        cell_leakage_power : 0.025;
        ff ("IQ", "IQN") {
            next_state : "D";
            clocked_on : "CLK";
            clear : "!RESET_B";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0021;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.1");
                    values("0.100, 0.190", "0.145, 0.235");
                }
                fall_constraint ("constraint_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.1");
                    values("0.200, 0.290", "0.245, 0.335");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.1");
                    values("-0.050, -0.140", "-0.005, -0.095");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0018;
            internal_power () {
                when : "!D&RESET_B";
                rise_power ("power_2") { index_1("0.01, 0.1"); values("0.020, 0.029"); }
                fall_power ("power_2") { index_1("0.01, 0.1"); values("0.010, 0.010"); }
            }
            internal_power () {
                when : "D&RESET_B";
                rise_power ("power_2") { index_1("0.01, 0.1"); values("0.030, 0.039"); }
                fall_power ("power_2") { index_1("0.01, 0.1"); values("0.012, 0.012"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_2") { index_1("0.01, 0.1"); values("0.300, 0.390"); }
                fall_constraint ("pulse_2") { index_1("0.01, 0.1"); values("0.250, 0.340"); }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0030;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.1");
                    values("0.010, 0.100", "0.055, 0.145");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.005");
                    values("0.300, 0.340", "0.390, 0.430");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.005");
                    values("0.250, 0.290", "0.340, 0.380");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                cell_fall ("delay_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.005");
                    values("0.200, 0.240", "0.290, 0.330");
                }
            }
        }
    }
}
