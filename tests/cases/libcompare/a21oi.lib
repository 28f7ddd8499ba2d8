/* ep12_a21oi_1 cut from lib/ep12__tt_025C_1v80.lib, header and cell unchanged */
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
    cell ("ep12_a21oi_1") {
        area : 7.5072;
        cell_leakage_power : 0.0015100564;
        leakage_power () {
            value : 0.0002277900;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0027109400;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0003723570;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0027109300;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 0.0004148510;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0027109000;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0002272530;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0027054300;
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
            capacitance : 0.0025404111;
            rise_capacitance : 0.0025584444;
            fall_capacitance : 0.0025223778;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0027488639;
            rise_capacitance : 0.0027513833;
            fall_capacitance : 0.0027463444;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0027005389;
            rise_capacitance : 0.0027036722;
            fall_capacitance : 0.0026974056;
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
                    values("0.0137622780, 0.0137787300, 0.0138121200, 0.0138436200, 0.0138700800, 0.0137610000, 0.0113004000", \
                        "0.0136222920, 0.0136514700, 0.0137053800, 0.0137673000, 0.0138258000, 0.0137322000, 0.0113274000", \
                        "0.0134751060, 0.0135059760, 0.0135738000, 0.0136702800, 0.0137671200, 0.0137178000, 0.0114210000", \
                        "0.0133713180, 0.0133939620, 0.0134490600, 0.0135493200, 0.0136837800, 0.0137106000, 0.0116568000", \
                        "0.0133168860, 0.0133326900, 0.0133709400, 0.0134452800, 0.0135754200, 0.0136836000, 0.0121266000", \
                        "0.0133382700, 0.0133442820, 0.0133637400, 0.0134056800, 0.0134915400, 0.0136260000, 0.0128358000", \
                        "0.0137653200, 0.0137359980, 0.0136810800, 0.0136207800, 0.0135862200, 0.0136188000, 0.0134910000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0022205880, 0.0022233780, 0.0022301820, 0.0022443840, 0.0022761180, 0.0023257980, 0.0023940900", \
                        "0.0021073860, 0.0021146040, 0.0021283920, 0.0021487500, 0.0021817260, 0.0022359960, 0.0023046660", \
                        "0.0019505880, 0.0019693080, 0.0020050020, 0.0020480400, 0.0020967120, 0.0021560400, 0.0022302180", \
                        "0.0017669862, 0.0017994654, 0.0018593460, 0.0019395000, 0.0020231280, 0.0021019140, 0.0021822660", \
                        "0.0016003584, 0.0016256358, 0.0016918524, 0.0018025560, 0.0019361880, 0.0020526120, 0.0021503880", \
                        "0.0016134786, 0.0016228458, 0.0016522452, 0.0017246952, 0.0018569520, 0.0020038320, 0.0021251340", \
                        "0.0021991860, 0.0021677940, 0.0021039840, 0.0020276820, 0.0019949940, 0.0020499480, 0.0021425220");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0907436000, 0.1032740000, 0.1387870000, 0.2287900000, 0.4699210000, 1.1132300000, 2.8286900000", \
                        "0.0957769000, 0.1084140000, 0.1441430000, 0.2344110000, 0.4757800000, 1.1192000000, 2.8347000000", \
                        "0.1084830000, 0.1211330000, 0.1569840000, 0.2475570000, 0.4892830000, 1.1329800000, 2.8486300000", \
                        "0.1367080000, 0.1493270000, 0.1850570000, 0.2756710000, 0.5177550000, 1.1618700000, 2.8778400000", \
                        "0.1942130000, 0.2088140000, 0.2471520000, 0.3377830000, 0.5799440000, 1.2244700000, 2.9408600000", \
                        "0.2937190000, 0.3142530000, 0.3657870000, 0.4746360000, 0.7215560000, 1.3665600000, 3.0834900000", \
                        "0.4574390000, 0.4895420000, 0.5685800000, 0.7246750000, 1.0328000000, 1.6924500000, 3.4106100000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0701691000, 0.0870146000, 0.1352340000, 0.2583190000, 0.5890540000, 1.4720400000, 3.8270700000", \
                        "0.0701843000, 0.0870269000, 0.1352340000, 0.2583160000, 0.5890580000, 1.4720400000, 3.8270700000", \
                        "0.0702342000, 0.0870566000, 0.1352470000, 0.2583200000, 0.5890560000, 1.4720500000, 3.8270700000", \
                        "0.0711790000, 0.0875490000, 0.1353610000, 0.2583400000, 0.5890620000, 1.4720400000, 3.8270700000", \
                        "0.0865344000, 0.1009590000, 0.1437510000, 0.2600580000, 0.5890580000, 1.4720400000, 3.8270700000", \
                        "0.1275250000, 0.1439040000, 0.1876770000, 0.2917260000, 0.5958470000, 1.4720400000, 3.8270700000", \
                        "0.2113240000, 0.2325620000, 0.2862680000, 0.4021420000, 0.6775580000, 1.4858200000, 3.8270700000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0347071000, 0.0397880000, 0.0535089000, 0.0866564000, 0.1730680000, 0.4013630000, 1.0086500000", \
                        "0.0389734000, 0.0440534000, 0.0577806000, 0.0909412000, 0.1773550000, 0.4056660000, 1.0129500000", \
                        "0.0481667000, 0.0531456000, 0.0668211000, 0.1000310000, 0.1865000000, 0.4148310000, 1.0221400000", \
                        "0.0651935000, 0.0712358000, 0.0865769000, 0.1206010000, 0.2073030000, 0.4357700000, 1.0431300000", \
                        "0.0891706000, 0.0979233000, 0.1192920000, 0.1625350000, 0.2550510000, 0.4841720000, 1.0918200000", \
                        "0.1120190000, 0.1257190000, 0.1591370000, 0.2244840000, 0.3482810000, 0.5945580000, 1.2036500000", \
                        "0.1103070000, 0.1322440000, 0.1858530000, 0.2901440000, 0.4813560000, 0.8124290000, 1.4583100000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0270464000, 0.0328575000, 0.0493472000, 0.0913979000, 0.2049950000, 0.5091220000, 1.3206000000", \
                        "0.0269009000, 0.0327576000, 0.0493009000, 0.0913893000, 0.2049910000, 0.5091240000, 1.3206000000", \
                        "0.0275470000, 0.0331253000, 0.0492880000, 0.0913755000, 0.2049980000, 0.5091230000, 1.3206000000", \
                        "0.0348427000, 0.0401294000, 0.0545289000, 0.0933453000, 0.2050230000, 0.5091250000, 1.3206000000", \
                        "0.0530058000, 0.0591656000, 0.0751343000, 0.1119810000, 0.2121590000, 0.5091320000, 1.3206000000", \
                        "0.0884407000, 0.0972388000, 0.1188870000, 0.1631470000, 0.2612720000, 0.5257870000, 1.3206000000", \
                        "0.1539340000, 0.1674450000, 0.2000110000, 0.2628370000, 0.3841330000, 0.6406600000, 1.3517600000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0112204620, 0.0113202180, 0.0114719400, 0.0115972200, 0.0116751600, 0.0115866000, 0.0091476000", \
                        "0.0109594620, 0.0110716560, 0.0112743000, 0.0114847200, 0.0116366400, 0.0115866000, 0.0092124000", \
                        "0.0107169660, 0.0108020880, 0.0109931400, 0.0112674600, 0.0115214400, 0.0115578000, 0.0093114000", \
                        "0.0105679620, 0.0106189560, 0.0107427600, 0.0109803600, 0.0113085000, 0.0114858000, 0.0095202000", \
                        "0.0104936400, 0.0105238800, 0.0105958800, 0.0107418600, 0.0110219400, 0.0113256000, 0.0099216000", \
                        "0.0105146820, 0.0105244920, 0.0105561000, 0.0106284600, 0.0107893800, 0.0110844000, 0.0104958000", \
                        "0.0110188980, 0.0109649160, 0.0108819000, 0.0108127800, 0.0108012600, 0.0109134000, 0.0109584000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0022192920, 0.0022239180, 0.0022333860, 0.0022497480, 0.0022827780, 0.0023329620, 0.0024014520", \
                        "0.0020806020, 0.0020939040, 0.0021172140, 0.0021459960, 0.0021842460, 0.0022409820, 0.0023104980", \
                        "0.0018743040, 0.0019045440, 0.0019603260, 0.0020258280, 0.0020894220, 0.0021563820, 0.0022338180", \
                        "0.0016280532, 0.0016740648, 0.0017617572, 0.0018788220, 0.0019962000, 0.0020932560, 0.0021822660", \
                        "0.0014805594, 0.0015067044, 0.0015808662, 0.0017166330, 0.0018867240, 0.0020318940, 0.0021451680", \
                        "0.0016763778, 0.0016656570, 0.0016576992, 0.0016931862, 0.0018173520, 0.0019803420, 0.0021168000", \
                        "0.0027229140, 0.0026526600, 0.0025003080, 0.0022859460, 0.0021106980, 0.0020879820, 0.0021564360");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0727896000, 0.0858766000, 0.1221260000, 0.2126250000, 0.4539640000, 1.0973100000, 2.8127500000", \
                        "0.0768243000, 0.0900027000, 0.1267100000, 0.2179430000, 0.4598810000, 1.1035400000, 2.8191200000", \
                        "0.0888075000, 0.1017380000, 0.1383180000, 0.2300920000, 0.4729330000, 1.1172300000, 2.8331400000", \
                        "0.1167120000, 0.1294320000, 0.1654320000, 0.2568610000, 0.5003630000, 1.1456600000, 2.8622300000", \
                        "0.1681610000, 0.1845440000, 0.2259740000, 0.3178940000, 0.5610940000, 1.2072000000, 2.9247600000", \
                        "0.2535380000, 0.2781880000, 0.3363520000, 0.4514690000, 0.7014890000, 1.3477900000, 3.0663700000", \
                        "0.3920460000, 0.4311730000, 0.5223630000, 0.6915040000, 1.0091400000, 1.6723500000, 3.3920100000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0543511000, 0.0710618000, 0.1190260000, 0.2417630000, 0.5720480000, 1.4545500000, 3.8090900000", \
                        "0.0544035000, 0.0710888000, 0.1190380000, 0.2417710000, 0.5720500000, 1.4545400000, 3.8090900000", \
                        "0.0545270000, 0.0711427000, 0.1190530000, 0.2417740000, 0.5720590000, 1.4545400000, 3.8090800000", \
                        "0.0571684000, 0.0726926000, 0.1192690000, 0.2417920000, 0.5720580000, 1.4545500000, 3.8090800000", \
                        "0.0757545000, 0.0904404000, 0.1307920000, 0.2445300000, 0.5720670000, 1.4545500000, 3.8090800000", \
                        "0.1177290000, 0.1341830000, 0.1777310000, 0.2802050000, 0.5801230000, 1.4545500000, 3.8090800000", \
                        "0.2013710000, 0.2227280000, 0.2768880000, 0.3927000000, 0.6661120000, 1.4694800000, 3.8090800000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0311034000, 0.0362071000, 0.0499583000, 0.0831241000, 0.1695420000, 0.3978390000, 1.0051200000", \
                        "0.0352975000, 0.0403960000, 0.0541592000, 0.0873551000, 0.1737900000, 0.4021130000, 1.0094000000", \
                        "0.0459303000, 0.0507913000, 0.0643929000, 0.0976171000, 0.1841140000, 0.4124600000, 1.0197800000", \
                        "0.0647797000, 0.0716357000, 0.0881621000, 0.1219090000, 0.2083840000, 0.4367550000, 1.0440800000", \
                        "0.0873192000, 0.0976762000, 0.1228390000, 0.1718950000, 0.2655150000, 0.4935920000, 1.1008000000", \
                        "0.1057110000, 0.1215330000, 0.1602620000, 0.2359400000, 0.3765050000, 0.6259730000, 1.2322100000", \
                        "0.0966099000, 0.1207790000, 0.1802680000, 0.2974450000, 0.5151820000, 0.8878740000, 1.5370200000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0272621000, 0.0330251000, 0.0494368000, 0.0914210000, 0.2049960000, 0.5091220000, 1.3206000000", \
                        "0.0269042000, 0.0327932000, 0.0493380000, 0.0914028000, 0.2049920000, 0.5091240000, 1.3206000000", \
                        "0.0281832000, 0.0334504000, 0.0492093000, 0.0913622000, 0.2049990000, 0.5091220000, 1.3206000000", \
                        "0.0398207000, 0.0453146000, 0.0586536000, 0.0946022000, 0.2050170000, 0.5091300000, 1.3206000000", \
                        "0.0623747000, 0.0701012000, 0.0885299000, 0.1254010000, 0.2166960000, 0.5091280000, 1.3206000000", \
                        "0.1025860000, 0.1144740000, 0.1421690000, 0.1942160000, 0.2935920000, 0.5356140000, 1.3206000000", \
                        "0.1721900000, 0.1912470000, 0.2351350000, 0.3150110000, 0.4571640000, 0.7132230000, 1.3686200000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0114869880, 0.0115492860, 0.0116654400, 0.0117820800, 0.0118598400, 0.0117630000, 0.0093060000", \
                        "0.0112493700, 0.0113160780, 0.0114534000, 0.0116298000, 0.0117833400, 0.0117324000, 0.0093474000", \
                        "0.0110245140, 0.0110762820, 0.0111990600, 0.0114026400, 0.0116350200, 0.0116784000, 0.0094302000", \
                        "0.0109007460, 0.0109293840, 0.0110041200, 0.0111589200, 0.0114127200, 0.0115776000, 0.0096228000", \
                        "0.0109487520, 0.0109524780, 0.0109704600, 0.0110340000, 0.0111970800, 0.0114174000, 0.0100008000", \
                        "0.0113373360, 0.0113093280, 0.0112554000, 0.0111918600, 0.0111776400, 0.0112878000, 0.0105858000", \
                        "0.0125541180, 0.0124746300, 0.0123046200, 0.0120418200, 0.0117203400, 0.0114858000, 0.0112266000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("-0.0003769470, -0.0003051000, -0.0002180106, -0.0001559777, -0.0001231569, -0.0001094623, -0.0001042175", \
                        "-0.0005228478, -0.0004142484, -0.0002586870, -0.0001376404, -0.0000673641, -0.0000363953, -0.0000238999", \
                        "-0.0007497396, -0.0006217488, -0.0004032288, -0.0001938780, -0.0000563897, 0.0000091713, 0.0000360473", \
                        "-0.0009848052, -0.0008888814, -0.0006689592, -0.0003699972, -0.0001293226, -0.0000006012, 0.0000557345", \
                        "-0.0010736874, -0.0010336896, -0.0009004266, -0.0006300270, -0.0003018438, -0.0000750182, 0.0000356668", \
                        "-0.0007189110, -0.0007589988, -0.0007965072, -0.0007352460, -0.0004910292, -0.0002006496, -0.0000186759", \
                        "0.0007656498, 0.0005967126, 0.0002786130, -0.0000951093, -0.0002924010, -0.0002100096, -0.0000441284");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0729320000, 0.0858683000, 0.1221220000, 0.2128760000, 0.4544200000, 1.0977100000, 2.8128500000", \
                        "0.0762358000, 0.0892015000, 0.1256670000, 0.2169390000, 0.4591100000, 1.1027800000, 2.8180900000", \
                        "0.0869955000, 0.0998170000, 0.1361310000, 0.2276150000, 0.4704670000, 1.1148200000, 2.8305000000", \
                        "0.1155830000, 0.1281050000, 0.1639080000, 0.2548770000, 0.4978600000, 1.1429600000, 2.8593000000", \
                        "0.1772360000, 0.1932160000, 0.2325990000, 0.3222180000, 0.5641600000, 1.2092700000, 2.9263500000", \
                        "0.2765890000, 0.3009950000, 0.3607840000, 0.4780410000, 0.7218310000, 1.3650500000, 3.0818800000", \
                        "0.4416820000, 0.4778720000, 0.5678830000, 0.7462440000, 1.0790800000, 1.7297500000, 3.4430500000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0700343000, 0.0869415000, 0.1352200000, 0.2583190000, 0.5890540000, 1.4720400000, 3.8270700000", \
                        "0.0699772000, 0.0869135000, 0.1352150000, 0.2583160000, 0.5890580000, 1.4720400000, 3.8270700000", \
                        "0.0697261000, 0.0867820000, 0.1352010000, 0.2583230000, 0.5890560000, 1.4720500000, 3.8270700000", \
                        "0.0724920000, 0.0879186000, 0.1346530000, 0.2583240000, 0.5890630000, 1.4720400000, 3.8270700000", \
                        "0.0990869000, 0.1130580000, 0.1507010000, 0.2607930000, 0.5890590000, 1.4720400000, 3.8270700000", \
                        "0.1490750000, 0.1690440000, 0.2169470000, 0.3129460000, 0.5981630000, 1.4720400000, 3.8270700000", \
                        "0.2312540000, 0.2616710000, 0.3331320000, 0.4668220000, 0.7245940000, 1.4886700000, 3.8270700000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0158453000, 0.0185795000, 0.0261867000, 0.0453153000, 0.0965213000, 0.2331810000, 0.5976810000", \
                        "0.0206027000, 0.0233796000, 0.0310806000, 0.0503071000, 0.1015770000, 0.2382670000, 0.6027800000", \
                        "0.0286385000, 0.0328331000, 0.0423257000, 0.0617168000, 0.1130540000, 0.2497830000, 0.6143160000", \
                        "0.0379164000, 0.0445644000, 0.0597055000, 0.0868823000, 0.1394210000, 0.2761290000, 0.6406560000", \
                        "0.0451068000, 0.0557920000, 0.0800748000, 0.1234220000, 0.1981440000, 0.3374400000, 0.7017530000", \
                        "0.0399883000, 0.0571467000, 0.0959213000, 0.1651970000, 0.2836920000, 0.4762140000, 0.8432570000", \
                        "-0.0049374600, 0.0220451000, 0.0837204000, 0.1942090000, 0.3830660000, 0.6866200000, 1.1694800000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0136644000, 0.0175282000, 0.0278487000, 0.0530357000, 0.1202420000, 0.2997700000, 0.7787750000", \
                        "0.0144551000, 0.0178966000, 0.0278574000, 0.0530417000, 0.1202430000, 0.2997720000, 0.7787770000", \
                        "0.0219157000, 0.0240751000, 0.0314031000, 0.0536232000, 0.1202570000, 0.2997760000, 0.7787790000", \
                        "0.0373021000, 0.0402528000, 0.0479590000, 0.0650699000, 0.1221740000, 0.2997880000, 0.7787850000", \
                        "0.0644421000, 0.0685932000, 0.0795235000, 0.1025180000, 0.1499300000, 0.3031890000, 0.7787850000", \
                        "0.1127420000, 0.1189510000, 0.1353610000, 0.1694790000, 0.2359810000, 0.3636760000, 0.7827560000", \
                        "0.1998930000, 0.2093370000, 0.2345700000, 0.2870670000, 0.3873380000, 0.5640880000, 0.9055170000");
                }
            }
        }
    }
}
