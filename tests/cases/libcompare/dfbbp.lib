/* ep12_dfbbp_1 cut from lib/ep12__tt_025C_1v80.lib, header and cell unchanged */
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
        cell_leakage_power : 0.0269364165;
        leakage_power () {
            value : 0.0138367000;
            when : "!D&!CLK&!SET_B&!RESET_B&!Q&!Q_N";
        }
        leakage_power () {
            value : 0.0235081000;
            when : "!D&!CLK&!SET_B&RESET_B&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0314002000;
            when : "!D&!CLK&SET_B&!RESET_B&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0314995000;
            when : "!D&!CLK&SET_B&RESET_B&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0356068000;
            when : "!D&!CLK&SET_B&RESET_B&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0138792000;
            when : "!D&CLK&!SET_B&!RESET_B&!Q&!Q_N";
        }
        leakage_power () {
            value : 0.0355078000;
            when : "!D&CLK&!SET_B&RESET_B&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0313997000;
            when : "!D&CLK&SET_B&!RESET_B&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0314991000;
            when : "!D&CLK&SET_B&RESET_B&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0356071000;
            when : "!D&CLK&SET_B&RESET_B&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0097614200;
            when : "D&!CLK&!SET_B&!RESET_B&!Q&!Q_N";
        }
        leakage_power () {
            value : 0.0313900000;
            when : "D&!CLK&!SET_B&RESET_B&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0273835000;
            when : "D&!CLK&SET_B&!RESET_B&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0274998000;
            when : "D&!CLK&SET_B&RESET_B&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0314894000;
            when : "D&!CLK&SET_B&RESET_B&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0097690100;
            when : "D&CLK&!SET_B&!RESET_B&!Q&!Q_N";
        }
        leakage_power () {
            value : 0.0313976000;
            when : "D&CLK&!SET_B&RESET_B&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0273485000;
            when : "D&CLK&SET_B&!RESET_B&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0274479000;
            when : "D&CLK&SET_B&RESET_B&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0314970000;
            when : "D&CLK&SET_B&RESET_B&Q&!Q_N";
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
            capacitance : 0.0054602611;
            rise_capacitance : 0.0054587167;
            fall_capacitance : 0.0054618056;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("-0.0090000000, -0.0470000000, -0.2270000000", \
                        "0.0190000000, -0.0190000000, -0.1900000000", \
                        "0.3780000000, 0.3340000000, 0.2050000000");
                }
                fall_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.1550000000, 0.1030000000, -0.0470000000", \
                        "0.1980000000, 0.1470000000, 0.0070000000", \
                        "0.8240000000, 0.7760000000, 0.6110000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.1040000000, 0.1430000000, 0.3300000000", \
                        "0.0840000000, 0.1210000000, 0.2820000000", \
                        "0.6420000000, 0.6430000000, 0.4570000000");
                }
                fall_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("-0.0080000000, 0.0220000000, 0.0770000000", \
                        "-0.0530000000, -0.0250000000, 0.0240000000", \
                        "-0.3870000000, -0.3590000000, -0.3690000000");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0019879306;
            rise_capacitance : 0.0020173056;
            fall_capacitance : 0.0019585556;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                when : "!D&SET_B&RESET_B";
                rise_power ("power_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    values("0.0259398000, 0.0258253200, 0.0255805200, 0.0254966400, 0.0255627000, 0.0247555800, 0.0250792200");
                }
                fall_power ("power_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    values("0.0285269400, 0.0283498200, 0.0281408400, 0.0280603800, 0.0276474600, 0.0273117600, 0.0280594800");
                }
            }
            internal_power () {
                when : "D&SET_B&RESET_B";
                rise_power ("power_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    values("0.0240755400, 0.0240049800, 0.0238293000, 0.0238289400, 0.0237236400, 0.0231067800, 0.0235697400");
                }
                fall_power ("power_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    values("0.0283179600, 0.0281359800, 0.0279388800, 0.0278542800, 0.0274096800, 0.0269519400, 0.0274012200");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.3470000000, 0.3490000000, 2.2995000000");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.3860000000, 0.3790000000, 1.8085000000");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0051353417;
            rise_capacitance : 0.0050403111;
            fall_capacitance : 0.0052303722;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("-0.1290000000, -0.1770000000, -0.4000000000", \
                        "-0.1400000000, -0.1870000000, -0.4020000000", \
                        "-0.0730000000, -0.1280000000, -0.3760000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.2080000000, 0.2510000000, 0.4590000000", \
                        "0.2190000000, 0.2620000000, 0.4660000000", \
                        "0.6090000000, 0.6680000000, 0.8320000000");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.3170000000, 0.3670000000, 2.3065000000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0043436389;
            rise_capacitance : 0.0041614722;
            fall_capacitance : 0.0045258056;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("-0.0750000000, -0.1190000000, -0.3350000000", \
                        "-0.0510000000, -0.0960000000, -0.3070000000", \
                        "0.1360000000, 0.0870000000, -0.1330000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    index_2("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.1290000000, 0.1700000000, 0.3760000000", \
                        "0.1090000000, 0.1490000000, 0.3490000000", \
                        "-0.0310000000, 0.0090000000, 0.1960000000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_3") {
                    index_1("0.0100000000, 0.1220000000, 1.5000000000");
                    values("0.3610000000, 0.4400000000, 2.2665000000");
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
                    values("0.4149920000, 0.4259750000, 0.4525860000, 0.5088960000, 0.6371800000, 0.9565330000, 1.7928400000", \
                        "0.4198790000, 0.4308490000, 0.4575510000, 0.5135150000, 0.6418100000, 0.9635080000, 1.8022900000", \
                        "0.4309210000, 0.4419100000, 0.4686880000, 0.5247620000, 0.6527980000, 0.9737690000, 1.8136300000", \
                        "0.4560200000, 0.4670190000, 0.4938560000, 0.5501470000, 0.6789770000, 0.9979240000, 1.8425700000", \
                        "0.5063700000, 0.5173730000, 0.5442070000, 0.6005080000, 0.7295800000, 1.0537500000, 1.8984900000", \
                        "0.5779630000, 0.5889640000, 0.6157870000, 0.6720390000, 0.8008050000, 1.1191300000, 1.9516100000", \
                        "0.6613380000, 0.6723430000, 0.6991810000, 0.7554830000, 0.8846130000, 1.2063900000, 2.0710200000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0512384000, 0.0605762000, 0.0856127000, 0.1460820000, 0.3051520000, 0.7413740000, 1.9268900000", \
                        "0.0512417000, 0.0606035000, 0.0855627000, 0.1459160000, 0.3051530000, 0.7407210000, 1.9268000000", \
                        "0.0512150000, 0.0605793000, 0.0854668000, 0.1458310000, 0.3049740000, 0.7413150000, 1.9274200000", \
                        "0.0512581000, 0.0605407000, 0.0855877000, 0.1460910000, 0.3050510000, 0.7410400000, 1.9264000000", \
                        "0.0512324000, 0.0605834000, 0.0855550000, 0.1460250000, 0.3047700000, 0.7418360000, 1.9274900000", \
                        "0.0511989000, 0.0605551000, 0.0855561000, 0.1459290000, 0.3048440000, 0.7418190000, 1.9277700000", \
                        "0.0512274000, 0.0605732000, 0.0856001000, 0.1459810000, 0.3050880000, 0.7416530000, 1.9268500000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.3679170000, 0.3794460000, 0.4059280000, 0.4563730000, 0.5522170000, 0.7331750000, 1.1198400000", \
                        "0.3728890000, 0.3844030000, 0.4109870000, 0.4609290000, 0.5568070000, 0.7382500000, 1.1247000000", \
                        "0.3839070000, 0.3954300000, 0.4220700000, 0.4720210000, 0.5673540000, 0.7480480000, 1.1339000000", \
                        "0.4079710000, 0.4195070000, 0.4461760000, 0.4963050000, 0.5918320000, 0.7706420000, 1.1549400000", \
                        "0.4554670000, 0.4669860000, 0.4935970000, 0.5436960000, 0.6397400000, 0.8216010000, 1.2111900000", \
                        "0.5239350000, 0.5354490000, 0.5620410000, 0.6120380000, 0.7079860000, 0.8876110000, 1.2692600000", \
                        "0.6048240000, 0.6163250000, 0.6428820000, 0.6928260000, 0.7886980000, 0.9696430000, 1.3644500000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0602776000, 0.0677727000, 0.0856575000, 0.1225680000, 0.2010790000, 0.3668230000, 0.8117690000", \
                        "0.0602844000, 0.0677749000, 0.0856504000, 0.1226960000, 0.2010680000, 0.3677910000, 0.8134430000", \
                        "0.0602812000, 0.0677454000, 0.0856690000, 0.1226800000, 0.2010700000, 0.3678900000, 0.8131020000", \
                        "0.0602532000, 0.0677354000, 0.0856070000, 0.1224090000, 0.2010020000, 0.3660080000, 0.8105660000", \
                        "0.0601319000, 0.0675907000, 0.0855152000, 0.1224920000, 0.2009020000, 0.3683730000, 0.8125060000", \
                        "0.0601081000, 0.0675108000, 0.0854572000, 0.1221410000, 0.2007830000, 0.3690900000, 0.8153440000", \
                        "0.0601932000, 0.0676359000, 0.0855042000, 0.1224120000, 0.2000010000, 0.3674090000, 0.8169720000");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.5235660000, 0.5346330000, 0.5620960000, 0.6178710000, 0.7455220000, 1.0635000000, 1.9020600000", \
                        "0.5288570000, 0.5401460000, 0.5672590000, 0.6226030000, 0.7492170000, 1.0677400000, 1.9063900000", \
                        "0.5419830000, 0.5532870000, 0.5805300000, 0.6364080000, 0.7618160000, 1.0746400000, 1.9188500000", \
                        "0.5737890000, 0.5851080000, 0.6123830000, 0.6684620000, 0.7950710000, 1.1097000000, 1.9483700000", \
                        "0.6496410000, 0.6609690000, 0.6882650000, 0.7444160000, 0.8715100000, 1.1881900000, 2.0273100000", \
                        "0.8172370000, 0.8285720000, 0.8558890000, 0.9120950000, 1.0394900000, 1.3563600000, 2.1900400000", \
                        "1.1217500000, 1.1331500000, 1.1605700000, 1.2168100000, 1.3441400000, 1.6625800000, 2.5081900000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0523528000, 0.0618155000, 0.0863615000, 0.1448940000, 0.3014790000, 0.7382330000, 1.9270800000", \
                        "0.0523515000, 0.0618153000, 0.0864181000, 0.1447570000, 0.3014230000, 0.7383270000, 1.9264900000", \
                        "0.0523485000, 0.0618081000, 0.0864495000, 0.1448110000, 0.3016960000, 0.7381290000, 1.9260400000", \
                        "0.0523160000, 0.0618170000, 0.0864125000, 0.1447240000, 0.3016560000, 0.7381920000, 1.9269300000", \
                        "0.0523788000, 0.0617946000, 0.0864286000, 0.1447460000, 0.3016010000, 0.7382330000, 1.9269500000", \
                        "0.0524086000, 0.0618301000, 0.0864679000, 0.1449470000, 0.3012150000, 0.7383790000, 1.9263000000", \
                        "0.0528934000, 0.0622487000, 0.0868553000, 0.1449980000, 0.3015960000, 0.7384160000, 1.9283200000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.3747610000, 0.3901530000, 0.4244940000, 0.4817330000, 0.5768840000, 0.7498590000, 1.1239400000", \
                        "0.3801020000, 0.3956920000, 0.4297350000, 0.4865360000, 0.5807590000, 0.7539700000, 1.1269100000", \
                        "0.3928790000, 0.4084930000, 0.4426870000, 0.4999080000, 0.5931210000, 0.7623290000, 1.1390700000", \
                        "0.4235710000, 0.4391960000, 0.4733920000, 0.5308460000, 0.6251660000, 0.7944640000, 1.1681000000", \
                        "0.4977980000, 0.5134180000, 0.5475660000, 0.6050340000, 0.6996540000, 0.8701680000, 1.2410200000", \
                        "0.6733370000, 0.6888200000, 0.7227280000, 0.7798580000, 0.8744220000, 1.0468200000, 1.4227700000", \
                        "1.0208000000, 1.0393300000, 1.0787900000, 1.1409000000, 1.2383900000, 1.4117700000, 1.7824000000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0917515000, 0.0984893000, 0.1128100000, 0.1382990000, 0.2085220000, 0.3596750000, 0.7992360000", \
                        "0.0917663000, 0.0985014000, 0.1127670000, 0.1384250000, 0.2085580000, 0.3594150000, 0.7987280000", \
                        "0.0917823000, 0.0985397000, 0.1128480000, 0.1384510000, 0.2081010000, 0.3603930000, 0.7982170000", \
                        "0.0917851000, 0.0985420000, 0.1128380000, 0.1385280000, 0.2076960000, 0.3609070000, 0.7993910000", \
                        "0.0916233000, 0.0983849000, 0.1126730000, 0.1383460000, 0.2076410000, 0.3610680000, 0.7991110000", \
                        "0.0913955000, 0.0981882000, 0.1125810000, 0.1383100000, 0.2087900000, 0.3616920000, 0.7995780000", \
                        "0.1207830000, 0.1261030000, 0.1359200000, 0.1537220000, 0.2225630000, 0.3670310000, 0.8034680000");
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
                    values("0.5707010000, 0.5790530000, 0.5989570000, 0.6438290000, 0.7617310000, 1.0765100000, 1.9122900000", \
                        "0.5756780000, 0.5840160000, 0.6040060000, 0.6484180000, 0.7663170000, 1.0811000000, 1.9146100000", \
                        "0.5866880000, 0.5950230000, 0.6150940000, 0.6595390000, 0.7769570000, 1.0908400000, 1.9260200000", \
                        "0.6107010000, 0.6190640000, 0.6391640000, 0.6838020000, 0.8014320000, 1.1134100000, 1.9550900000", \
                        "0.6580090000, 0.6663680000, 0.6864660000, 0.7311440000, 0.8493850000, 1.1647100000, 2.0059000000", \
                        "0.7262870000, 0.7346340000, 0.7547290000, 0.7994010000, 0.9175730000, 1.2302500000, 2.0618900000", \
                        "0.8069910000, 0.8153420000, 0.8354260000, 0.8800900000, 0.9981550000, 1.3139800000, 2.1774900000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0460287000, 0.0540807000, 0.0767936000, 0.1343800000, 0.2934370000, 0.7344580000, 1.9233900000", \
                        "0.0460421000, 0.0540534000, 0.0768440000, 0.1345140000, 0.2934450000, 0.7342450000, 1.9224900000", \
                        "0.0459910000, 0.0541667000, 0.0768063000, 0.1344960000, 0.2930450000, 0.7339970000, 1.9234000000", \
                        "0.0460591000, 0.0540635000, 0.0767936000, 0.1341740000, 0.2933060000, 0.7342900000, 1.9228400000", \
                        "0.0460198000, 0.0541257000, 0.0765955000, 0.1344970000, 0.2931070000, 0.7345070000, 1.9240300000", \
                        "0.0459434000, 0.0541523000, 0.0768151000, 0.1342830000, 0.2933740000, 0.7349390000, 1.9236200000", \
                        "0.0460375000, 0.0540550000, 0.0765941000, 0.1344780000, 0.2935980000, 0.7344040000, 1.9251000000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.5895850000, 0.5973280000, 0.6149110000, 0.6498170000, 0.7206120000, 0.8692530000, 1.2395400000", \
                        "0.5944720000, 0.6021990000, 0.6198670000, 0.6544200000, 0.7252390000, 0.8771930000, 1.2480400000", \
                        "0.6055210000, 0.6132810000, 0.6310140000, 0.6656720000, 0.7362810000, 0.8874730000, 1.2595600000", \
                        "0.6306360000, 0.6383860000, 0.6561790000, 0.6910880000, 0.7624660000, 0.9115040000, 1.2881700000", \
                        "0.6809850000, 0.6887660000, 0.7065450000, 0.7414880000, 0.8130200000, 0.9674080000, 1.3465500000", \
                        "0.7526180000, 0.7603730000, 0.7781630000, 0.8130000000, 0.8842910000, 1.0327400000, 1.3969000000", \
                        "0.8360780000, 0.8438260000, 0.8616310000, 0.8964950000, 0.9681340000, 1.1198300000, 1.5141300000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0396227000, 0.0451619000, 0.0585204000, 0.0861134000, 0.1481350000, 0.3124500000, 0.7806780000", \
                        "0.0396169000, 0.0451984000, 0.0585531000, 0.0861971000, 0.1481150000, 0.3120740000, 0.7816540000", \
                        "0.0396576000, 0.0451732000, 0.0586466000, 0.0861891000, 0.1485320000, 0.3114770000, 0.7812160000", \
                        "0.0396001000, 0.0451665000, 0.0585104000, 0.0861086000, 0.1484740000, 0.3119360000, 0.7801130000", \
                        "0.0396357000, 0.0451606000, 0.0585566000, 0.0859797000, 0.1484870000, 0.3129570000, 0.7790860000", \
                        "0.0396462000, 0.0451685000, 0.0585243000, 0.0861900000, 0.1485170000, 0.3140200000, 0.7803400000", \
                        "0.0396091000, 0.0451832000, 0.0585190000, 0.0861731000, 0.1484390000, 0.3114200000, 0.7848620000");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1829790000, 0.1910750000, 0.2103080000, 0.2463690000, 0.3182600000, 0.4689750000, 0.8401750000", \
                        "0.1882320000, 0.1965310000, 0.2154510000, 0.2510770000, 0.3220640000, 0.4736300000, 0.8448380000", \
                        "0.2010280000, 0.2093200000, 0.2283810000, 0.2645620000, 0.3343080000, 0.4813090000, 0.8569970000", \
                        "0.2322450000, 0.2405480000, 0.2596310000, 0.2959550000, 0.3668580000, 0.5152190000, 0.8859830000", \
                        "0.3076900000, 0.3159630000, 0.3349790000, 0.3713060000, 0.4428930000, 0.5934560000, 0.9617180000", \
                        "0.4702500000, 0.4797430000, 0.5010550000, 0.5400140000, 0.6131550000, 0.7645150000, 1.1344400000", \
                        "0.7416870000, 0.7545900000, 0.7835100000, 0.8347620000, 0.9218550000, 1.0823200000, 1.4562700000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0382640000, 0.0436538000, 0.0569516000, 0.0861155000, 0.1522750000, 0.3207360000, 0.7855690000", \
                        "0.0382759000, 0.0436675000, 0.0569784000, 0.0861834000, 0.1523280000, 0.3201010000, 0.7841840000", \
                        "0.0382953000, 0.0436819000, 0.0570356000, 0.0859914000, 0.1519680000, 0.3202770000, 0.7831000000", \
                        "0.0382949000, 0.0437087000, 0.0570345000, 0.0861216000, 0.1514600000, 0.3195570000, 0.7847490000", \
                        "0.0382813000, 0.0437536000, 0.0571248000, 0.0863044000, 0.1512130000, 0.3223110000, 0.7848890000", \
                        "0.0466538000, 0.0520867000, 0.0650363000, 0.0922961000, 0.1548480000, 0.3223370000, 0.7868650000", \
                        "0.0683125000, 0.0755849000, 0.0920224000, 0.1219700000, 0.1794520000, 0.3341160000, 0.7924360000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.5900210000, 0.5978530000, 0.6171190000, 0.6594730000, 0.7753620000, 1.0889500000, 1.9248400000", \
                        "0.5954000000, 0.6034250000, 0.6223960000, 0.6643140000, 0.7792530000, 1.0932200000, 1.9198200000", \
                        "0.6082350000, 0.6162810000, 0.6353790000, 0.6777900000, 0.7916070000, 1.1013200000, 1.9327600000", \
                        "0.6389700000, 0.6470220000, 0.6661480000, 0.7087500000, 0.8237060000, 1.1336100000, 1.9685700000", \
                        "0.7128000000, 0.7208670000, 0.7399990000, 0.7826420000, 0.8980650000, 1.2088000000, 2.0336700000", \
                        "0.8862180000, 0.8942720000, 0.9134200000, 0.9561840000, 1.0719300000, 1.3851100000, 2.2190400000", \
                        "1.2479500000, 1.2559100000, 1.2747500000, 1.3171100000, 1.4323700000, 1.7437500000, 2.5623100000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0459799000, 0.0538287000, 0.0754622000, 0.1310620000, 0.2908960000, 0.7343430000, 1.9232400000", \
                        "0.0459549000, 0.0538272000, 0.0753535000, 0.1310920000, 0.2909640000, 0.7336950000, 1.9228200000", \
                        "0.0459675000, 0.0538016000, 0.0754548000, 0.1309370000, 0.2909190000, 0.7342000000, 1.9234600000", \
                        "0.0459555000, 0.0538114000, 0.0754159000, 0.1310690000, 0.2911210000, 0.7340140000, 1.9225900000", \
                        "0.0460024000, 0.0538313000, 0.0753844000, 0.1310810000, 0.2911230000, 0.7346410000, 1.9238300000", \
                        "0.0460959000, 0.0539592000, 0.0755352000, 0.1310920000, 0.2911990000, 0.7347620000, 1.9234600000", \
                        "0.0479491000, 0.0556969000, 0.0770268000, 0.1319000000, 0.2911020000, 0.7346530000, 1.9245700000");
                }
            }
        }
    }
}
