/* ep12__ss_100C_1v60: written by epstick.characterize from ngspice runs on the netlists
   of signoff extract, with the kit's combined models */
library ("ep12__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.6;
    nom_temperature : 100;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : 100;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VDD", 1.6);
    voltage_map ("VSS", 0);
    voltage_map ("VPB", 1.6);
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
    cell ("ep12_a21oi_1") {
        area : 7.5072;
        cell_leakage_power : 0.0063781125;
        leakage_power () {
            value : 0.0072976000;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0037909600;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0107199000;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0037909600;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 0.0104327000;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0037909700;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0075297100;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0036721000;
            when : "A1&A2&B1";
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
        pin ("A1") {
            direction : "input";
            capacitance : 0.0024862969;
            rise_capacitance : 0.0025038562;
            fall_capacitance : 0.0024687375;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0026969156;
            rise_capacitance : 0.0026993000;
            fall_capacitance : 0.0026945312;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0026488969;
            rise_capacitance : 0.0026516188;
            fall_capacitance : 0.0026461750;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1&A2)|B1)";
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            max_capacitance : 0.1813000000;
            internal_power () {
                related_pin : "A1";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0109658240, 0.0109728000, 0.0109875200, 0.0109993600, 0.0109875200, 0.0093664000, -0.0057968000", \
                        "0.0108839520, 0.0108979360, 0.0109222400, 0.0109505600, 0.0109550400, 0.0093936000, -0.0055872000", \
                        "0.0107815520, 0.0108033760, 0.0108460800, 0.0108980800, 0.0109276800, 0.0095072000, -0.0050784000", \
                        "0.0106874400, 0.0107080960, 0.0107555200, 0.0108286400, 0.0108958400, 0.0097616000, -0.0039232000", \
                        "0.0106332000, 0.0106482240, 0.0106846400, 0.0107526400, 0.0108481600, 0.0101888000, -0.0014896000", \
                        "0.0106219680, 0.0106315360, 0.0106566400, 0.0107048000, 0.0107904000, 0.0106528000, 0.0027648000", \
                        "0.0106911520, 0.0106934880, 0.0107012800, 0.0107232000, 0.0107716800, 0.0108416000, 0.0078624000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0020524320, 0.0020552000, 0.0020617280, 0.0020780320, 0.0021088000, 0.0021617120, 0.0022336000", \
                        "0.0019832160, 0.0019875040, 0.0019969440, 0.0020135040, 0.0020472640, 0.0021008320, 0.0021724960", \
                        "0.0018849120, 0.0018977120, 0.0019155040, 0.0019422560, 0.0019808640, 0.0020385280, 0.0021112320", \
                        "0.0017556800, 0.0017760640, 0.0018144480, 0.0018680480, 0.0019264960, 0.0019915040, 0.0020686560", \
                        "0.0016179520, 0.0016395680, 0.0016928960, 0.0017785600, 0.0018708320, 0.0019571040, 0.0020436160", \
                        "0.0015386800, 0.0015556528, 0.0015992352, 0.0016838880, 0.0018048000, 0.0019225760, 0.0020242720", \
                        "0.0016391040, 0.0016422240, 0.0016549600, 0.0016914240, 0.0017768480, 0.0018981120, 0.0020115520");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1328240000, 0.1510090000, 0.2025900000, 0.3334310000, 0.6840860000, 1.6193900000, 4.1129800000", \
                        "0.1381160000, 0.1564130000, 0.2082090000, 0.3393130000, 0.6901400000, 1.6255100000, 4.1191300000", \
                        "0.1516170000, 0.1700390000, 0.2221250000, 0.3536200000, 0.7047970000, 1.6404000000, 4.1341100000", \
                        "0.1827280000, 0.2011370000, 0.2533180000, 0.3851760000, 0.7369140000, 1.6729800000, 4.1670600000", \
                        "0.2500310000, 0.2685110000, 0.3205610000, 0.4523820000, 0.8045210000, 1.7412100000, 4.2358300000", \
                        "0.3748800000, 0.3994230000, 0.4628870000, 0.6018640000, 0.9542210000, 1.8914200000, 4.3866300000", \
                        "0.5854070000, 0.6231580000, 0.7160250000, 0.9042730000, 1.2953500000, 2.2339800000, 4.7300800000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1009490000, 0.1250450000, 0.1939080000, 0.3695790000, 0.8414520000, 2.1009100000, 5.4596200000", \
                        "0.1009640000, 0.1250400000, 0.1938990000, 0.3695940000, 0.8414510000, 2.1009100000, 5.4596200000", \
                        "0.1009930000, 0.1250600000, 0.1939040000, 0.3695810000, 0.8414510000, 2.1009100000, 5.4596200000", \
                        "0.1010770000, 0.1251420000, 0.1939340000, 0.3695940000, 0.8414550000, 2.1009200000, 5.4596200000", \
                        "0.1079530000, 0.1301870000, 0.1955620000, 0.3696110000, 0.8414550000, 2.1009200000, 5.4596200000", \
                        "0.1466090000, 0.1690010000, 0.2288430000, 0.3847220000, 0.8414890000, 2.1009200000, 5.4596200000", \
                        "0.2368720000, 0.2633620000, 0.3319080000, 0.4864080000, 0.8886520000, 2.1009400000, 5.4596200000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0571296000, 0.0653456000, 0.0877628000, 0.1424240000, 0.2854480000, 0.6636650000, 1.6697100000", \
                        "0.0623040000, 0.0705275000, 0.0929574000, 0.1476170000, 0.2906680000, 0.6688940000, 1.6749400000", \
                        "0.0730635000, 0.0813039000, 0.1037850000, 0.1585040000, 0.3015870000, 0.6798460000, 1.6859100000", \
                        "0.0963151000, 0.1047530000, 0.1271270000, 0.1819780000, 0.3252200000, 0.7035540000, 1.7096600000", \
                        "0.1383390000, 0.1490800000, 0.1764320000, 0.2357290000, 0.3794820000, 0.7581400000, 1.7644000000", \
                        "0.2024730000, 0.2186120000, 0.2582230000, 0.3377870000, 0.5026820000, 0.8836050000, 1.8904800000", \
                        "0.2818570000, 0.3082810000, 0.3725730000, 0.4969700000, 0.7283000000, 1.1683900000, 2.1796400000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0452645000, 0.0548807000, 0.0822787000, 0.1522860000, 0.3410980000, 0.8459790000, 2.1924900000", \
                        "0.0452128000, 0.0548428000, 0.0822557000, 0.1522710000, 0.3411030000, 0.8459790000, 2.1924900000", \
                        "0.0449467000, 0.0546693000, 0.0822034000, 0.1522730000, 0.3410970000, 0.8459830000, 2.1924900000", \
                        "0.0479149000, 0.0569768000, 0.0830977000, 0.1522340000, 0.3411120000, 0.8459790000, 2.1924900000", \
                        "0.0640292000, 0.0732429000, 0.0981517000, 0.1603780000, 0.3416450000, 0.8459820000, 2.1924900000", \
                        "0.1008760000, 0.1122610000, 0.1413660000, 0.2059730000, 0.3675840000, 0.8474020000, 2.1924900000", \
                        "0.1756810000, 0.1921620000, 0.2321440000, 0.3121150000, 0.4836070000, 0.9082820000, 2.1937100000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0089826080, 0.0090318720, 0.0091043200, 0.0091617600, 0.0091768000, 0.0076240000, -0.0073680000", \
                        "0.0088382880, 0.0089106560, 0.0090249600, 0.0091289600, 0.0091816000, 0.0076960000, -0.0071152000", \
                        "0.0086461280, 0.0087210080, 0.0088664000, 0.0090331200, 0.0091459200, 0.0078160000, -0.0065968000", \
                        "0.0084891200, 0.0085418720, 0.0086654400, 0.0088614400, 0.0090547200, 0.0080384000, -0.0054592000", \
                        "0.0084019520, 0.0084340800, 0.0085108800, 0.0086619200, 0.0088936000, 0.0083856000, -0.0030832000", \
                        "0.0083683840, 0.0083869280, 0.0084323200, 0.0085219200, 0.0086988800, 0.0087120000, 0.0010496000", \
                        "0.0084310720, 0.0084335360, 0.0084457600, 0.0084833600, 0.0085742400, 0.0087440000, 0.0059568000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0020576000, 0.0020607680, 0.0020682400, 0.0020851360, 0.0021162880, 0.0021692800, 0.0022412000", \
                        "0.0019760000, 0.0019828800, 0.0019958240, 0.0020165120, 0.0020525600, 0.0021068160, 0.0021787680", \
                        "0.0018462240, 0.0018633760, 0.0018947840, 0.0019338560, 0.0019794080, 0.0020408960, 0.0021155680", \
                        "0.0016653280, 0.0016958720, 0.0017569440, 0.0018355680, 0.0019127200, 0.0019890720, 0.0020711680", \
                        "0.0014885808, 0.0015219312, 0.0015947584, 0.0017094560, 0.0018355840, 0.0019450880, 0.0020412800", \
                        "0.0014606352, 0.0014733904, 0.0015126976, 0.0016045440, 0.0017515200, 0.0018974080, 0.0020159520", \
                        "0.0017781600, 0.0017616960, 0.0017319040, 0.0017127680, 0.0017595680, 0.0018784320, 0.0020024960");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1074900000, 0.1260020000, 0.1778710000, 0.3087100000, 0.6590960000, 1.5940900000, 4.0874700000", \
                        "0.1118240000, 0.1306950000, 0.1832910000, 0.3148720000, 0.6657810000, 1.6010200000, 4.0945000000", \
                        "0.1239770000, 0.1428700000, 0.1959410000, 0.3285320000, 0.6803570000, 1.6161300000, 4.1098500000", \
                        "0.1543130000, 0.1728480000, 0.2255400000, 0.3586000000, 0.7116890000, 1.6485100000, 4.1428800000", \
                        "0.2186980000, 0.2390900000, 0.2916980000, 0.4240630000, 0.7777170000, 1.7159300000, 4.2113900000", \
                        "0.3296420000, 0.3577800000, 0.4271790000, 0.5722590000, 0.9254980000, 1.8645300000, 4.3613700000", \
                        "0.5092740000, 0.5554170000, 0.6622340000, 0.8638840000, 1.2651200000, 2.2050700000, 4.7032700000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0793961000, 0.1032620000, 0.1717090000, 0.3467570000, 0.8177880000, 2.0763100000, 5.4340700000", \
                        "0.0794344000, 0.1032840000, 0.1717190000, 0.3467680000, 0.8177820000, 2.0763000000, 5.4340600000", \
                        "0.0795058000, 0.1033240000, 0.1717310000, 0.3467760000, 0.8177950000, 2.0763000000, 5.4340600000", \
                        "0.0798875000, 0.1035190000, 0.1717730000, 0.3467900000, 0.8178020000, 2.0763100000, 5.4340500000", \
                        "0.0915893000, 0.1124040000, 0.1753190000, 0.3468200000, 0.8177970000, 2.0763100000, 5.4340500000", \
                        "0.1329040000, 0.1552390000, 0.2152680000, 0.3657820000, 0.8178960000, 2.0763100000, 5.4340500000", \
                        "0.2258390000, 0.2524750000, 0.3206510000, 0.4736720000, 0.8696760000, 2.0763400000, 5.4340500000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0516060000, 0.0598399000, 0.0822816000, 0.1369580000, 0.2799870000, 0.6582070000, 1.6642600000", \
                        "0.0560677000, 0.0643223000, 0.0867982000, 0.1414950000, 0.2845690000, 0.6628030000, 1.6688600000", \
                        "0.0670936000, 0.0753637000, 0.0979161000, 0.1527240000, 0.2958670000, 0.6741550000, 1.6802300000", \
                        "0.0940005000, 0.1023740000, 0.1244810000, 0.1793500000, 0.3226620000, 0.7010380000, 1.7071700000", \
                        "0.1386330000, 0.1513040000, 0.1821140000, 0.2424340000, 0.3855850000, 0.7640340000, 1.7702100000", \
                        "0.1984470000, 0.2181200000, 0.2660200000, 0.3591630000, 0.5322340000, 0.9101190000, 1.9160600000", \
                        "0.2656350000, 0.2967220000, 0.3725190000, 0.5195630000, 0.7889860000, 1.2489600000, 2.2528300000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0454971000, 0.0550557000, 0.0823664000, 0.1523060000, 0.3410980000, 0.8459790000, 2.1924900000", \
                        "0.0453846000, 0.0549681000, 0.0823215000, 0.1522860000, 0.3411030000, 0.8459790000, 2.1924900000", \
                        "0.0446754000, 0.0545709000, 0.0822102000, 0.1522810000, 0.3410960000, 0.8459810000, 2.1924900000", \
                        "0.0505327000, 0.0586338000, 0.0835707000, 0.1521520000, 0.3411020000, 0.8459820000, 2.1924900000", \
                        "0.0753974000, 0.0853477000, 0.1096000000, 0.1653350000, 0.3413130000, 0.8459830000, 2.1924900000", \
                        "0.1229610000, 0.1372900000, 0.1712390000, 0.2373690000, 0.3823330000, 0.8465700000, 2.1924900000", \
                        "0.2098640000, 0.2325280000, 0.2846530000, 0.3804420000, 0.5583610000, 0.9399350000, 2.1925100000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0092958560, 0.0093323040, 0.0093947200, 0.0094483200, 0.0094564800, 0.0078704000, 0.0045136000", \
                        "0.0091539360, 0.0091988480, 0.0092827200, 0.0093776000, 0.0094264000, 0.0079152000, 0.0045600000", \
                        "0.0089772320, 0.0090225280, 0.0091201600, 0.0092553600, 0.0093630400, 0.0080208000, 0.0046592000", \
                        "0.0088277280, 0.0088607520, 0.0089411200, 0.0090830400, 0.0092504000, 0.0082288000, 0.0048800000", \
                        "0.0087635680, 0.0087807680, 0.0088265600, 0.0089238400, 0.0090936000, 0.0085600000, 0.0053120000", \
                        "0.0088418240, 0.0088404160, 0.0088451200, 0.0088745600, 0.0089675200, 0.0088992000, 0.0059680000", \
                        "0.0092226880, 0.0091978400, 0.0091459200, 0.0090768000, 0.0090286400, 0.0090512000, 0.0065744000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("-0.0001354824, -0.0000945491, -0.0000469882, -0.0000135263, 0.0000041687, 0.0000115915, 0.0000145262", \
                        "-0.0002267600, -0.0001557803, -0.0000622403, 0.0000072786, 0.0000462579, 0.0000634030, 0.0000701952", \
                        "-0.0003874800, -0.0002899696, -0.0001374475, -0.0000084043, 0.0000714286, 0.0001082637, 0.0001233102", \
                        "-0.0005999376, -0.0005057456, -0.0003145264, -0.0001051451, 0.0000435843, 0.0001189995, 0.0001509070", \
                        "-0.0007625360, -0.0007022976, -0.0005455952, -0.0003025920, -0.0000621954, 0.0000813640, 0.0001473454", \
                        "-0.0007357600, -0.0007223648, -0.0006658656, -0.0005064416, -0.0002408368, -0.0000125769, 0.0001110314", \
                        "-0.0003042512, -0.0003497200, -0.0004200976, -0.0004529232, -0.0003517072, -0.0001302024, 0.0000499355");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1083450000, 0.1270160000, 0.1793880000, 0.3108940000, 0.6617550000, 1.5967400000, 4.0897600000", \
                        "0.1115610000, 0.1303660000, 0.1831390000, 0.3153130000, 0.6667550000, 1.6020500000, 4.0952100000", \
                        "0.1219220000, 0.1407230000, 0.1936990000, 0.3265200000, 0.6788510000, 1.6147900000, 4.1082400000", \
                        "0.1504760000, 0.1690620000, 0.2217020000, 0.3545850000, 0.7077560000, 1.6446800000, 4.1387300000", \
                        "0.2218990000, 0.2403350000, 0.2918880000, 0.4238640000, 0.7768350000, 1.7146700000, 4.2096900000", \
                        "0.3495620000, 0.3787270000, 0.4496420000, 0.5893700000, 0.9405100000, 1.8778100000, 4.3736700000", \
                        "0.5526900000, 0.5989340000, 0.7112710000, 0.9273450000, 1.3242400000, 2.2580700000, 4.7527700000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1008480000, 0.1249910000, 0.1938990000, 0.3695790000, 0.8414520000, 2.1009100000, 5.4596200000", \
                        "0.1008250000, 0.1249690000, 0.1938870000, 0.3695940000, 0.8414520000, 2.1009100000, 5.4596200000", \
                        "0.1007330000, 0.1249270000, 0.1938880000, 0.3695830000, 0.8414550000, 2.1009100000, 5.4596200000", \
                        "0.0997348000, 0.1244400000, 0.1938160000, 0.3695950000, 0.8414530000, 2.1009200000, 5.4596200000", \
                        "0.1161180000, 0.1360080000, 0.1972370000, 0.3694730000, 0.8414510000, 2.1009200000, 5.4596200000", \
                        "0.1764010000, 0.1996280000, 0.2554650000, 0.3940560000, 0.8413680000, 2.1009200000, 5.4596200000", \
                        "0.2847120000, 0.3190130000, 0.3990290000, 0.5514170000, 0.9097560000, 2.1009200000, 5.4596200000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0230235000, 0.0271211000, 0.0385934000, 0.0675922000, 0.1453620000, 0.3530060000, 0.9069430000", \
                        "0.0283107000, 0.0324996000, 0.0441266000, 0.0732528000, 0.1510990000, 0.3587800000, 0.9127310000", \
                        "0.0404091000, 0.0450479000, 0.0568219000, 0.0861191000, 0.1640910000, 0.3718350000, 0.9258140000", \
                        "0.0591092000, 0.0667812000, 0.0840467000, 0.1156600000, 0.1937350000, 0.4015660000, 0.9555830000", \
                        "0.0843583000, 0.0969655000, 0.1253450000, 0.1754590000, 0.2626740000, 0.4704330000, 1.0244500000", \
                        "0.1133380000, 0.1342810000, 0.1811630000, 0.2632980000, 0.4013310000, 0.6298720000, 1.1834000000", \
                        "0.1312600000, 0.1663800000, 0.2447220000, 0.3807580000, 0.6061640000, 0.9606610000, 1.5505400000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0209053000, 0.0268936000, 0.0432712000, 0.0825705000, 0.1861720000, 0.4628660000, 1.2012500000", \
                        "0.0209219000, 0.0268963000, 0.0432763000, 0.0825763000, 0.1861740000, 0.4628700000, 1.2012500000", \
                        "0.0244269000, 0.0291901000, 0.0438117000, 0.0825918000, 0.1861760000, 0.4628720000, 1.2012500000", \
                        "0.0414063000, 0.0451598000, 0.0552904000, 0.0865572000, 0.1861980000, 0.4628780000, 1.2012600000", \
                        "0.0736265000, 0.0784248000, 0.0912319000, 0.1188160000, 0.1972300000, 0.4628800000, 1.2012500000", \
                        "0.1319950000, 0.1387080000, 0.1567820000, 0.1955220000, 0.2736030000, 0.4853830000, 1.2012500000", \
                        "0.2393060000, 0.2496200000, 0.2770620000, 0.3346740000, 0.4478290000, 0.6547300000, 1.2390700000");
                }
            }
        }
    }
    cell ("ep12_buf_2") {
        area : 7.5072;
        cell_leakage_power : 0.0092473900;
        leakage_power () {
            value : 0.0048191800;
            when : "!A";
        }
        leakage_power () {
            value : 0.0136756000;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0021356687;
            rise_capacitance : 0.0021376687;
            fall_capacitance : 0.0021336688;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            max_capacitance : 0.1813000000;
            internal_power () {
                related_pin : "A";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0094090080, 0.0095056160, 0.0097321600, 0.0101190400, 0.0105553600, 0.0108208000, 0.0109328000", \
                        "0.0093623520, 0.0094587360, 0.0096851200, 0.0100724800, 0.0105172800, 0.0107856000, 0.0108928000", \
                        "0.0092719680, 0.0093669760, 0.0095926400, 0.0099667200, 0.0104120000, 0.0106976000, 0.0108080000", \
                        "0.0091181440, 0.0092034880, 0.0094022400, 0.0097240000, 0.0101427200, 0.0104816000, 0.0106384000", \
                        "0.0088653920, 0.0089351840, 0.0090817600, 0.0093401600, 0.0097254400, 0.0101232000, 0.0103760000", \
                        "0.0087345600, 0.0087752800, 0.0088720000, 0.0090638400, 0.0093832000, 0.0097872000, 0.0101280000", \
                        "0.0088772000, 0.0088882720, 0.0089315200, 0.0090435200, 0.0092747200, 0.0096304000, 0.0100144000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0147168480, 0.0148150080, 0.0150701600, 0.0155031680, 0.0159406880, 0.0161950400, 0.0163008000", \
                        "0.0146355680, 0.0147324640, 0.0149865760, 0.0154215360, 0.0158694880, 0.0161192000, 0.0162267200", \
                        "0.0145023680, 0.0146023040, 0.0148526560, 0.0152879200, 0.0157385760, 0.0159931520, 0.0160940800", \
                        "0.0143437760, 0.0144458720, 0.0146827680, 0.0150857440, 0.0155388000, 0.0158164800, 0.0159240320", \
                        "0.0141800000, 0.0142568480, 0.0144539360, 0.0147917600, 0.0152406080, 0.0155827200, 0.0157498560", \
                        "0.0140871360, 0.0141271840, 0.0142540320, 0.0145099040, 0.0149219520, 0.0153386880, 0.0156029120", \
                        "0.0143099680, 0.0143047840, 0.0143361440, 0.0144746880, 0.0147855360, 0.0152082560, 0.0155640160");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1156830000, 0.1219800000, 0.1376290000, 0.1718540000, 0.2556270000, 0.4733620000, 1.0512900000", \
                        "0.1211110000, 0.1274080000, 0.1430550000, 0.1772830000, 0.2610870000, 0.4788350000, 1.0567400000", \
                        "0.1338000000, 0.1400950000, 0.1557330000, 0.1899180000, 0.2737180000, 0.4915270000, 1.0694500000", \
                        "0.1635950000, 0.1698660000, 0.1854110000, 0.2194010000, 0.3031010000, 0.5210890000, 1.0991700000", \
                        "0.2299000000, 0.2363940000, 0.2522150000, 0.2862570000, 0.3698430000, 0.5880170000, 1.1664500000", \
                        "0.3373790000, 0.3452630000, 0.3634780000, 0.4000330000, 0.4847860000, 0.7030320000, 1.2814900000", \
                        "0.4919900000, 0.5029490000, 0.5271390000, 0.5702660000, 0.6583590000, 0.8765510000, 1.4553400000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0304955000, 0.0360771000, 0.0515909000, 0.0914717000, 0.2029450000, 0.5066950000, 1.3188800000", \
                        "0.0305071000, 0.0360859000, 0.0515933000, 0.0914745000, 0.2029450000, 0.5066950000, 1.3188900000", \
                        "0.0305813000, 0.0361396000, 0.0516262000, 0.0914998000, 0.2029490000, 0.5066980000, 1.3188900000", \
                        "0.0306572000, 0.0362984000, 0.0518149000, 0.0915724000, 0.2029850000, 0.5067000000, 1.3188900000", \
                        "0.0334084000, 0.0387224000, 0.0535741000, 0.0924108000, 0.2031180000, 0.5067050000, 1.3188900000", \
                        "0.0444451000, 0.0493788000, 0.0631047000, 0.0994791000, 0.2064720000, 0.5074420000, 1.3188900000", \
                        "0.0664391000, 0.0720298000, 0.0853133000, 0.1169540000, 0.2149220000, 0.5106360000, 1.3203900000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1668370000, 0.1727630000, 0.1864760000, 0.2123360000, 0.2632090000, 0.3738910000, 0.6521760000", \
                        "0.1723180000, 0.1782460000, 0.1919650000, 0.2178490000, 0.2687410000, 0.3794280000, 0.6577140000", \
                        "0.1856710000, 0.1915880000, 0.2052890000, 0.2311670000, 0.2820740000, 0.3927700000, 0.6710550000", \
                        "0.2180290000, 0.2239500000, 0.2376020000, 0.2634280000, 0.3143340000, 0.4250630000, 0.7033630000", \
                        "0.2958640000, 0.3017480000, 0.3153240000, 0.3410570000, 0.3919960000, 0.5028520000, 0.7812450000", \
                        "0.4598490000, 0.4667180000, 0.4822450000, 0.5104250000, 0.5636800000, 0.6754550000, 0.9539080000", \
                        "0.7263830000, 0.7358590000, 0.7569750000, 0.7938040000, 0.8573340000, 0.9773320000, 1.2583800000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0327691000, 0.0362918000, 0.0451078000, 0.0646978000, 0.1129930000, 0.2429780000, 0.6065510000", \
                        "0.0327763000, 0.0362996000, 0.0451142000, 0.0646987000, 0.1129910000, 0.2429780000, 0.6065510000", \
                        "0.0328261000, 0.0363482000, 0.0451669000, 0.0647381000, 0.1130050000, 0.2429840000, 0.6065540000", \
                        "0.0329241000, 0.0364948000, 0.0452462000, 0.0648366000, 0.1131000000, 0.2430030000, 0.6065590000", \
                        "0.0330298000, 0.0366061000, 0.0454902000, 0.0650565000, 0.1132240000, 0.2430310000, 0.6065580000", \
                        "0.0429259000, 0.0463930000, 0.0547235000, 0.0727707000, 0.1181040000, 0.2446010000, 0.6066980000", \
                        "0.0673160000, 0.0714596000, 0.0810265000, 0.0995780000, 0.1417670000, 0.2599330000, 0.6117400000");
                }
            }
        }
    }
    cell ("ep12_decap_4") {
        area : 7.5072;
        cell_leakage_power : 0.0000000472;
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
    }
    cell ("ep12_fill_1") {
        area : 1.8768;
        cell_leakage_power : 0.0000000000;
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
    }
    cell ("ep12_inv_1") {
        area : 5.6304;
        cell_leakage_power : 0.0051726000;
        leakage_power () {
            value : 0.0065542600;
            when : "!A";
        }
        leakage_power () {
            value : 0.0037909400;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0024749875;
            rise_capacitance : 0.0024771563;
            fall_capacitance : 0.0024728187;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            max_capacitance : 0.1813000000;
            internal_power () {
                related_pin : "A";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0058418400, 0.0059193440, 0.0060216000, 0.0060915200, 0.0061240000, 0.0061408000, 0.0060800000", \
                        "0.0056647040, 0.0057510400, 0.0058898720, 0.0060142400, 0.0060907200, 0.0061248000, 0.0060768000", \
                        "0.0055113920, 0.0055785280, 0.0057148480, 0.0058851200, 0.0060217600, 0.0060944000, 0.0060640000", \
                        "0.0054236640, 0.0054612640, 0.0055557120, 0.0057132800, 0.0059012800, 0.0060368000, 0.0060464000", \
                        "0.0054208000, 0.0054357760, 0.0054770880, 0.0055721600, 0.0057419200, 0.0059296000, 0.0060176000", \
                        "0.0055625280, 0.0055489440, 0.0055349280, 0.0055456000, 0.0056217600, 0.0057840000, 0.0059440000", \
                        "0.0060500480, 0.0059954880, 0.0058985600, 0.0057851200, 0.0056996800, 0.0057136000, 0.0058432000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("-0.0003069968, -0.0002568624, -0.0002007472, -0.0001663920, -0.0001491638, -0.0001429106, -0.0001405266", \
                        "-0.0004594336, -0.0003809280, -0.0002767856, -0.0002031584, -0.0001652000, -0.0001486286, -0.0001427360", \
                        "-0.0006581824, -0.0005653968, -0.0004137952, -0.0002795408, -0.0001987552, -0.0001626528, -0.0001477013", \
                        "-0.0008257440, -0.0007562528, -0.0006040192, -0.0004132224, -0.0002669072, -0.0001915552, -0.0001595405", \
                        "-0.0008995920, -0.0008648304, -0.0007698224, -0.0005932032, -0.0003877440, -0.0002502400, -0.0001839008", \
                        "-0.0007880816, -0.0007933696, -0.0007820304, -0.0007086688, -0.0005366576, -0.0003474288, -0.0002296560", \
                        "-0.0002796400, -0.0003383312, -0.0004391232, -0.0005343296, -0.0005459888, -0.0004301264, -0.0002880352");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0356355000, 0.0444095000, 0.0686485000, 0.1293220000, 0.2915460000, 0.7244510000, 1.8792300000", \
                        "0.0409758000, 0.0497868000, 0.0742840000, 0.1353370000, 0.2978450000, 0.7308910000, 1.8857300000", \
                        "0.0551257000, 0.0637490000, 0.0881680000, 0.1495140000, 0.3124480000, 0.7457670000, 1.9007300000", \
                        "0.0869453000, 0.0974699000, 0.1219060000, 0.1830530000, 0.3463110000, 0.7800510000, 1.9352700000", \
                        "0.1404040000, 0.1581730000, 0.1963560000, 0.2627590000, 0.4257480000, 0.8598230000, 2.0154300000", \
                        "0.2269440000, 0.2571940000, 0.3220050000, 0.4302800000, 0.6109310000, 1.0446200000, 2.2005000000", \
                        "0.3675240000, 0.4175780000, 0.5264900000, 0.7095540000, 1.0020600000, 1.4720200000, 2.6272100000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0298225000, 0.0412850000, 0.0742377000, 0.1587590000, 0.3865240000, 0.9953180000, 2.6197300000", \
                        "0.0298303000, 0.0412911000, 0.0742393000, 0.1587610000, 0.3865250000, 0.9953200000, 2.6197300000", \
                        "0.0302491000, 0.0413170000, 0.0742466000, 0.1587650000, 0.3865290000, 0.9953220000, 2.6197300000", \
                        "0.0421571000, 0.0497768000, 0.0767559000, 0.1587950000, 0.3865360000, 0.9953270000, 2.6197300000", \
                        "0.0716391000, 0.0819351000, 0.1048500000, 0.1685010000, 0.3865290000, 0.9953240000, 2.6197300000", \
                        "0.1246950000, 0.1412910000, 0.1766830000, 0.2390440000, 0.4087540000, 0.9953260000, 2.6197300000", \
                        "0.2145800000, 0.2437260000, 0.3041350000, 0.4024040000, 0.5681510000, 1.0354100000, 2.6197300000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0202015000, 0.0243352000, 0.0358363000, 0.0648234000, 0.1425520000, 0.3501110000, 0.9038430000", \
                        "0.0252918000, 0.0295077000, 0.0411591000, 0.0702782000, 0.1480820000, 0.3556750000, 0.9094200000", \
                        "0.0365501000, 0.0417030000, 0.0536527000, 0.0829333000, 0.1608650000, 0.3685200000, 0.9222930000", \
                        "0.0530807000, 0.0614890000, 0.0798785000, 0.1123580000, 0.1903730000, 0.3981090000, 0.9519210000", \
                        "0.0753511000, 0.0891122000, 0.1191300000, 0.1708910000, 0.2592810000, 0.4669100000, 1.0207100000", \
                        "0.0994825000, 0.1224410000, 0.1721210000, 0.2566690000, 0.3967020000, 0.6263610000, 1.1796400000", \
                        "0.1096870000, 0.1481170000, 0.2311590000, 0.3712770000, 0.5995100000, 0.9560890000, 1.5468000000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0134037000, 0.0186045000, 0.0335705000, 0.0719843000, 0.1755160000, 0.4522590000, 1.1906800000", \
                        "0.0134233000, 0.0186193000, 0.0335801000, 0.0719866000, 0.1755170000, 0.4522600000, 1.1906800000", \
                        "0.0182493000, 0.0219741000, 0.0345643000, 0.0719999000, 0.1755260000, 0.4522610000, 1.1906800000", \
                        "0.0306988000, 0.0358334000, 0.0474102000, 0.0768079000, 0.1755450000, 0.4522730000, 1.1906800000", \
                        "0.0534246000, 0.0611273000, 0.0782846000, 0.1097830000, 0.1874780000, 0.4522710000, 1.1906800000", \
                        "0.0958391000, 0.1080560000, 0.1344550000, 0.1810380000, 0.2646190000, 0.4755830000, 1.1906800000", \
                        "0.1741490000, 0.1946660000, 0.2375820000, 0.3096590000, 0.4333600000, 0.6461980000, 1.2291700000");
                }
            }
        }
    }
    cell ("ep12_tap") {
        area : 1.8768;
        cell_leakage_power : 0.0000000000;
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
    }
    cell ("ep12_tie") {
        area : 5.6304;
        cell_leakage_power : 0.0000000125;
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
        pin ("HI") {
            direction : "output";
            function : "1";
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
    }
}
