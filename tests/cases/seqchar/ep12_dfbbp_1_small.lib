/* Written by python tests/test_seqchar.py --write-frozen with the characteriser of commit bcb515e, before the scan flip-flop. */
/* ep12__tt_025C_1v80: written by epstick.characterize from ngspice runs on the netlists
   of signoff extract, with the kit's combined models */
library ("ep12__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VDD", 1.8);
    voltage_map ("VSS", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    lu_table_template ("delay_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
        index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
    }
    power_lut_template ("power_7_7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
        index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
    }
    lu_table_template ("constraint_3_3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1("0.0100000000, 0.1220000000, 1.5000000000");
        index_2("0.0100000000, 0.1220000000, 1.5000000000");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1("0.0100000000, 0.1220000000, 1.5000000000");
    }
    power_lut_template ("power_7") {
        variable_1 : "input_transition_time";
        index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
    }
    cell ("ep12_dfbbp_1") {
        area : 48.7968;
        cell_leakage_power : 0.0250000000;
        leakage_power () {
            value : 0.0300000000;
            when : "D&!CLK&SET_B&RESET_B&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0200000000;
            when : "D&!CLK&SET_B&RESET_B&!Q&Q_N";
        }
        ff ("IQ", "IQN") {
            next_state : "D";
            clocked_on : "CLK";
            clear : "!RESET_B";
            preset : "!SET_B";
            clear_preset_var1 : "L";
            clear_preset_var2 : "L";
        }
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
            related_bias_pin : "VPB";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0025000000;
            rise_capacitance : 0.0020000000;
            fall_capacitance : 0.0030000000;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0400000000, 0.0500000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000, 0.0900000000");
                }
                fall_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0400000000, 0.0500000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000, 0.0900000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0400000000, 0.0500000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000, 0.0900000000");
                }
                fall_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0400000000, 0.0500000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000, 0.0900000000");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0025000000;
            rise_capacitance : 0.0020000000;
            fall_capacitance : 0.0030000000;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                when : "!D&SET_B&RESET_B";
                rise_power ("power_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    values("0.0200000000, 0.0200000000, 0.0200000000, 0.0200000000, 0.0200000000, 0.0200000000, 0.0200000000");
                }
                fall_power ("power_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    values("0.0300000000, 0.0300000000, 0.0300000000, 0.0300000000, 0.0300000000, 0.0300000000, 0.0300000000");
                }
            }
            internal_power () {
                when : "D&SET_B&RESET_B";
                rise_power ("power_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    values("0.0200000000, 0.0200000000, 0.0200000000, 0.0200000000, 0.0200000000, 0.0200000000, 0.0200000000");
                }
                fall_power ("power_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    values("0.0300000000, 0.0300000000, 0.0300000000, 0.0300000000, 0.0300000000, 0.0300000000, 0.0300000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.3000000000, 0.4000000000, 2.0000000000");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.3500000000, 0.4500000000, 2.1000000000");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0025000000;
            rise_capacitance : 0.0020000000;
            fall_capacitance : 0.0030000000;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0400000000, 0.0500000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000, 0.0900000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0400000000, 0.0500000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000, 0.0900000000");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.3000000000, 0.4000000000, 2.0000000000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0025000000;
            rise_capacitance : 0.0020000000;
            fall_capacitance : 0.0030000000;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0400000000, 0.0500000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000, 0.0900000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0400000000, 0.0500000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000, 0.0900000000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.3000000000, 0.4000000000, 2.0000000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            max_capacitance : 0.1813000000;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQN";
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            max_capacitance : 0.1813000000;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000", \
                        "0.8000000000, 0.9000000000, 1.0000000000, 1.1000000000, 1.2000000000, 1.3000000000, 1.4000000000", \
                        "1.5000000000, 1.6000000000, 1.7000000000, 1.8000000000, 1.9000000000, 2.0000000000, 2.1000000000", \
                        "2.2000000000, 2.3000000000, 2.4000000000, 2.5000000000, 2.6000000000, 2.7000000000, 2.8000000000", \
                        "2.9000000000, 3.0000000000, 3.1000000000, 3.2000000000, 3.3000000000, 3.4000000000, 3.5000000000", \
                        "3.6000000000, 3.7000000000, 3.8000000000, 3.9000000000, 4.0000000000, 4.1000000000, 4.2000000000", \
                        "4.3000000000, 4.4000000000, 4.5000000000, 4.6000000000, 4.7000000000, 4.8000000000, 4.9000000000");
                }
            }
        }
    }
}
