/* ep12 entries around the decks' points, cut down by hand from the tt Liberty */
library ("ep12__tt_025C_1v80") {
    time_unit : "1ns";
    nom_voltage : 1.8;
    nom_temperature : 25;
    cell ("ep12_a21oi_1") {
        pin ("A1") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1&A2)|B1)";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_7_7") {
                    index_1("0.0230000000, 0.0530000000");
                    index_2("0.0036000000, 0.0095000000");
                    values("0.0137053800, 0.0137673000", \
                        "0.0135738000, 0.0136702800");
                }
                fall_power ("power_7_7") {
                    index_1("0.0230000000, 0.0530000000");
                    index_2("0.0036000000, 0.0095000000");
                    values("0.0021283920, 0.0021487500", \
                        "0.0020050020, 0.0020480400");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0230000000, 0.0530000000");
                    index_2("0.0036000000, 0.0095000000");
                    values("0.1441430000, 0.2344110000", \
                        "0.1569840000, 0.2475570000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0230000000, 0.0530000000");
                    index_2("0.0036000000, 0.0095000000");
                    values("0.1352340000, 0.2583160000", \
                        "0.1352470000, 0.2583200000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0230000000, 0.0530000000");
                    index_2("0.0036000000, 0.0095000000");
                    values("0.0577806000, 0.0909412000", \
                        "0.0668211000, 0.1000310000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0230000000, 0.0530000000");
                    index_2("0.0036000000, 0.0095000000");
                    values("0.0493009000, 0.0913893000", \
                        "0.0492880000, 0.0913755000");
                }
            }
        }
    }
    cell ("ep12_dfbbp_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000");
                    index_2("0.0100000000, 0.1220000000");
                    values("-0.0090000000, -0.0470000000", \
                        "0.0190000000, -0.0190000000");
                }
                fall_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000");
                    index_2("0.0100000000, 0.1220000000");
                    values("0.1550000000, 0.1030000000", \
                        "0.1980000000, 0.1470000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000");
                    index_2("0.0100000000, 0.1220000000");
                    values("0.1040000000, 0.1430000000", \
                        "0.0840000000, 0.1210000000");
                }
            }
        }
    }
}
