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
        cell_leakage_power : 0.0111797250;
        leakage_power () {
            value : 0.0125726000;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0063662800;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0199525000;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0063662900;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 0.0156000000;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0063662800;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0159607000;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0062531500;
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
            capacitance : 0.0024787469;
            rise_capacitance : 0.0024953187;
            fall_capacitance : 0.0024621750;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0026875719;
            rise_capacitance : 0.0026899500;
            fall_capacitance : 0.0026851937;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0026428094;
            rise_capacitance : 0.0026455250;
            fall_capacitance : 0.0026400937;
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
                    values("0.0110005440, 0.0110075200, 0.0110219200, 0.0110337600, 0.0110217600, 0.0093968000, -0.0057728000", \
                        "0.0109189280, 0.0109327360, 0.0109568000, 0.0109849600, 0.0109891200, 0.0094256000, -0.0055632000", \
                        "0.0108168320, 0.0108384640, 0.0108808000, 0.0109324800, 0.0109617600, 0.0095392000, -0.0050544000", \
                        "0.0107228640, 0.0107434080, 0.0107905600, 0.0108632000, 0.0109300800, 0.0097936000, -0.0038976000", \
                        "0.0106687360, 0.0106836800, 0.0107198400, 0.0107876800, 0.0108828800, 0.0102224000, -0.0014624000", \
                        "0.0106576000, 0.0106671360, 0.0106920000, 0.0107401600, 0.0108254400, 0.0106864000, 0.0027936000", \
                        "0.0107264160, 0.0107288000, 0.0107366400, 0.0107585600, 0.0108072000, 0.0108768000, 0.0078944000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0020820480, 0.0020848160, 0.0020913920, 0.0021078080, 0.0021388000, 0.0021921600, 0.0022647040", \
                        "0.0020131040, 0.0020173600, 0.0020267680, 0.0020433760, 0.0020773600, 0.0021313760, 0.0022036960", \
                        "0.0019149920, 0.0019277120, 0.0019454560, 0.0019721600, 0.0020109120, 0.0020689440, 0.0021423360", \
                        "0.0017864960, 0.0018067360, 0.0018447840, 0.0018980960, 0.0019565440, 0.0020218560, 0.0020996320", \
                        "0.0016492800, 0.0016707200, 0.0017233920, 0.0018089600, 0.0019009760, 0.0019874720, 0.0020745280", \
                        "0.0015700816, 0.0015870288, 0.0016303360, 0.0017148000, 0.0018354080, 0.0019532000, 0.0020552960", \
                        "0.0016713120, 0.0016748000, 0.0016869440, 0.0017233120, 0.0018082560, 0.0019293600, 0.0020428640");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1333830000, 0.1515710000, 0.2031550000, 0.3340040000, 0.6846700000, 1.6199800000, 4.1135900000", \
                        "0.1386770000, 0.1569750000, 0.2087740000, 0.3398840000, 0.6907210000, 1.6261000000, 4.1197400000", \
                        "0.1521790000, 0.1706020000, 0.2226940000, 0.3541920000, 0.7053780000, 1.6409900000, 4.1347200000", \
                        "0.1833170000, 0.2017190000, 0.2539050000, 0.3857650000, 0.7375090000, 1.6735800000, 4.1676800000", \
                        "0.2506530000, 0.2691200000, 0.3211780000, 0.4530020000, 0.8051460000, 1.7418500000, 4.2364700000", \
                        "0.3757440000, 0.4002570000, 0.4636290000, 0.6025130000, 0.9548720000, 1.8920800000, 4.3872900000", \
                        "0.5867860000, 0.6244040000, 0.7170910000, 0.9051210000, 1.2960200000, 2.2346500000, 4.7307500000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1014390000, 0.1255370000, 0.1944010000, 0.3700770000, 0.8419570000, 2.1014300000, 5.4601500000", \
                        "0.1014530000, 0.1255330000, 0.1943920000, 0.3700930000, 0.8419570000, 2.1014200000, 5.4601400000", \
                        "0.1014790000, 0.1255510000, 0.1944010000, 0.3700790000, 0.8419560000, 2.1014200000, 5.4601400000", \
                        "0.1015960000, 0.1256390000, 0.1944330000, 0.3700850000, 0.8419580000, 2.1014400000, 5.4601400000", \
                        "0.1083290000, 0.1306320000, 0.1960310000, 0.3701060000, 0.8419600000, 2.1014400000, 5.4601400000", \
                        "0.1469870000, 0.1693380000, 0.2291650000, 0.3851350000, 0.8419930000, 2.1014400000, 5.4601400000", \
                        "0.2372690000, 0.2637330000, 0.3322190000, 0.4867000000, 0.8890410000, 2.1014500000, 5.4601400000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0572472000, 0.0654658000, 0.0878907000, 0.1425650000, 0.2856040000, 0.6638340000, 1.6698900000", \
                        "0.0624211000, 0.0706470000, 0.0930846000, 0.1477570000, 0.2908230000, 0.6690610000, 1.6751200000", \
                        "0.0731793000, 0.0814215000, 0.1039090000, 0.1586410000, 0.3017380000, 0.6800090000, 1.6860800000", \
                        "0.0964434000, 0.1048790000, 0.1272550000, 0.1821160000, 0.3253730000, 0.7037180000, 1.7098400000", \
                        "0.1385220000, 0.1492560000, 0.1765960000, 0.2358760000, 0.3796380000, 0.7583080000, 1.7645800000", \
                        "0.2027820000, 0.2189010000, 0.2584700000, 0.3379900000, 0.5028510000, 0.8837770000, 1.8906600000", \
                        "0.2824200000, 0.3087840000, 0.3729910000, 0.4972920000, 0.7285310000, 1.1685700000, 2.1798200000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0454847000, 0.0551002000, 0.0824990000, 0.1525050000, 0.3413130000, 0.8461940000, 2.1927100000", \
                        "0.0454344000, 0.0550614000, 0.0824754000, 0.1524890000, 0.3413180000, 0.8461950000, 2.1927100000", \
                        "0.0451713000, 0.0548938000, 0.0824185000, 0.1524890000, 0.3413130000, 0.8461980000, 2.1927100000", \
                        "0.0481424000, 0.0571755000, 0.0833208000, 0.1524500000, 0.3413270000, 0.8461960000, 2.1927100000", \
                        "0.0642492000, 0.0734586000, 0.0983516000, 0.1605800000, 0.3418560000, 0.8461980000, 2.1927100000", \
                        "0.1011880000, 0.1125750000, 0.1416160000, 0.2061860000, 0.3677830000, 0.8476140000, 2.1927100000", \
                        "0.1761760000, 0.1926200000, 0.2325090000, 0.3123950000, 0.4838160000, 0.9084790000, 2.1939300000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0090057280, 0.0090544960, 0.0091264000, 0.0091836800, 0.0091984000, 0.0076432000, -0.0073536000", \
                        "0.0088622560, 0.0089340640, 0.0090476800, 0.0091512000, 0.0092035200, 0.0077168000, -0.0071008000", \
                        "0.0086704160, 0.0087449120, 0.0088896000, 0.0090558400, 0.0091681600, 0.0078352000, -0.0065808000", \
                        "0.0085131360, 0.0085657280, 0.0086889600, 0.0088843200, 0.0090772800, 0.0080592000, -0.0054432000", \
                        "0.0084257120, 0.0084577600, 0.0085342400, 0.0086852800, 0.0089164800, 0.0084064000, -0.0030672000", \
                        "0.0083918720, 0.0084103840, 0.0084556800, 0.0085452800, 0.0087219200, 0.0087344000, 0.0010672000", \
                        "0.0084536800, 0.0084562880, 0.0084686400, 0.0085065600, 0.0085974400, 0.0087680000, 0.0059776000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0020854080, 0.0020885920, 0.0020960640, 0.0021131040, 0.0021444320, 0.0021978880, 0.0022704800", \
                        "0.0020041440, 0.0020109440, 0.0020238240, 0.0020445600, 0.0020808480, 0.0021355200, 0.0022081280", \
                        "0.0018747680, 0.0018917760, 0.0019229760, 0.0019621440, 0.0020076160, 0.0020694560, 0.0021448160", \
                        "0.0016942240, 0.0017246560, 0.0017853920, 0.0018637280, 0.0019408480, 0.0020175040, 0.0021002240", \
                        "0.0015175136, 0.0015508768, 0.0016233600, 0.0017377760, 0.0018638400, 0.0019735200, 0.0020702720", \
                        "0.0014892592, 0.0015020400, 0.0015413536, 0.0016331200, 0.0017800000, 0.0019260160, 0.0020450080", \
                        "0.0018063200, 0.0017899680, 0.0017603840, 0.0017414720, 0.0017883840, 0.0019073600, 0.0020317440");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1078830000, 0.1263880000, 0.1782520000, 0.3090880000, 0.6594770000, 1.5944800000, 4.0878600000", \
                        "0.1122310000, 0.1310930000, 0.1836800000, 0.3152570000, 0.6661660000, 1.6014100000, 4.0949000000", \
                        "0.1243870000, 0.1432750000, 0.1963380000, 0.3289220000, 0.6807450000, 1.6165200000, 4.1102500000", \
                        "0.1547370000, 0.1732650000, 0.2259570000, 0.3590100000, 0.7120950000, 1.6489200000, 4.1432900000", \
                        "0.2192100000, 0.2395580000, 0.2921420000, 0.4245060000, 0.7781550000, 1.7163700000, 4.2118400000", \
                        "0.3303770000, 0.3584530000, 0.4277530000, 0.5727300000, 0.9259620000, 1.8649900000, 4.3618400000", \
                        "0.5104510000, 0.5564640000, 0.6630670000, 0.8645190000, 1.2656100000, 2.2055500000, 4.7037500000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0797588000, 0.1036250000, 0.1720710000, 0.3471200000, 0.8181520000, 2.0766700000, 5.4344300000", \
                        "0.0797945000, 0.1036450000, 0.1720810000, 0.3471300000, 0.8181460000, 2.0766600000, 5.4344300000", \
                        "0.0798758000, 0.1036890000, 0.1720920000, 0.3471380000, 0.8181590000, 2.0766600000, 5.4344200000", \
                        "0.0802532000, 0.1038680000, 0.1721270000, 0.3471520000, 0.8181650000, 2.0766700000, 5.4344200000", \
                        "0.0918696000, 0.1126890000, 0.1756460000, 0.3471790000, 0.8181630000, 2.0766700000, 5.4344200000", \
                        "0.1331840000, 0.1554910000, 0.2155060000, 0.3660740000, 0.8182600000, 2.0766700000, 5.4344200000", \
                        "0.2261670000, 0.2527540000, 0.3208760000, 0.4738800000, 0.8699490000, 2.0767100000, 5.4344200000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0517435000, 0.0599801000, 0.0824294000, 0.1371190000, 0.2801640000, 0.6583950000, 1.6644600000", \
                        "0.0562074000, 0.0644642000, 0.0869470000, 0.1416570000, 0.2847460000, 0.6629920000, 1.6690600000", \
                        "0.0672345000, 0.0755067000, 0.0980661000, 0.1528860000, 0.2960430000, 0.6743440000, 1.6804300000", \
                        "0.0941632000, 0.1025160000, 0.1246320000, 0.1795110000, 0.3228370000, 0.7012250000, 1.7073700000", \
                        "0.1389080000, 0.1515640000, 0.1823280000, 0.2425960000, 0.3857600000, 0.7642210000, 1.7704100000", \
                        "0.1989290000, 0.2185570000, 0.2663760000, 0.3594310000, 0.5324140000, 0.9103050000, 1.9162500000", \
                        "0.2664410000, 0.2974620000, 0.3731160000, 0.5200070000, 0.7892800000, 1.2491500000, 2.2530200000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0457208000, 0.0552777000, 0.0825882000, 0.1525250000, 0.3413140000, 0.8461940000, 2.1927100000", \
                        "0.0456044000, 0.0551931000, 0.0825446000, 0.1525060000, 0.3413190000, 0.8461950000, 2.1927100000", \
                        "0.0448860000, 0.0547831000, 0.0824260000, 0.1524990000, 0.3413120000, 0.8461970000, 2.1927100000", \
                        "0.0506986000, 0.0588268000, 0.0837641000, 0.1523690000, 0.3413200000, 0.8461980000, 2.1927100000", \
                        "0.0756157000, 0.0855095000, 0.1097520000, 0.1654950000, 0.3415240000, 0.8461980000, 2.1927100000", \
                        "0.1232040000, 0.1374980000, 0.1714090000, 0.2375000000, 0.3824840000, 0.8467810000, 2.1927100000", \
                        "0.2102560000, 0.2328580000, 0.2848910000, 0.3806130000, 0.5584880000, 0.9400900000, 2.1927300000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0093299520, 0.0093661440, 0.0094281600, 0.0094816000, 0.0094896000, 0.0079024000, 0.0045312000", \
                        "0.0091885600, 0.0092331360, 0.0093166400, 0.0094110400, 0.0094595200, 0.0079472000, 0.0045776000", \
                        "0.0090121120, 0.0090571680, 0.0091544000, 0.0092891200, 0.0093963200, 0.0080512000, 0.0046768000", \
                        "0.0088624000, 0.0088952960, 0.0089755200, 0.0091169600, 0.0092840000, 0.0082592000, 0.0048976000", \
                        "0.0087979040, 0.0088150400, 0.0088608000, 0.0089579200, 0.0091273600, 0.0085920000, 0.0053296000", \
                        "0.0088758080, 0.0088744320, 0.0088792000, 0.0089086400, 0.0090014400, 0.0089328000, 0.0059856000", \
                        "0.0092562240, 0.0092315040, 0.0091798400, 0.0091108800, 0.0090628800, 0.0090864000, 0.0065920000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("-0.0001276266, -0.0000871010, -0.0000397584, -0.0000064023, 0.0000112327, 0.0000186381, 0.0000215858", \
                        "-0.0002184592, -0.0001479827, -0.0000548982, 0.0000143162, 0.0000532336, 0.0000704032, 0.0000771734", \
                        "-0.0003785264, -0.0002816720, -0.0001298174, -0.0000011980, 0.0000785264, 0.0001153482, 0.0001304141", \
                        "-0.0005907952, -0.0004969632, -0.0003064224, -0.0000976261, 0.0000509008, 0.0001262589, 0.0001581686", \
                        "-0.0007539408, -0.0006936752, -0.0005372480, -0.0002947536, -0.0000546630, 0.0000887712, 0.0001547242", \
                        "-0.0007276608, -0.0007142048, -0.0006577232, -0.0004984112, -0.0002331200, -0.0000050567, 0.0001184891", \
                        "-0.0002969472, -0.0003422448, -0.0004122976, -0.0004450128, -0.0003438720, -0.0001225531, 0.0000574706");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1087300000, 0.1273990000, 0.1797710000, 0.3112820000, 0.6621510000, 1.5971400000, 4.0901700000", \
                        "0.1119570000, 0.1307580000, 0.1835290000, 0.3157070000, 0.6671540000, 1.6024600000, 4.0956100000", \
                        "0.1223260000, 0.1411220000, 0.1940980000, 0.3269180000, 0.6792540000, 1.6152000000, 4.1086500000", \
                        "0.1508680000, 0.1694580000, 0.2221030000, 0.3549890000, 0.7081630000, 1.6450900000, 4.1391400000", \
                        "0.2223390000, 0.2407120000, 0.2922850000, 0.4242680000, 0.7772450000, 1.7150800000, 4.2101000000", \
                        "0.3502810000, 0.3793780000, 0.4501560000, 0.5897690000, 0.9409210000, 1.8782300000, 4.3740900000", \
                        "0.5538520000, 0.5999920000, 0.7121250000, 0.9279430000, 1.3246400000, 2.2584800000, 4.7531900000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1013370000, 0.1254810000, 0.1943920000, 0.3700770000, 0.8419570000, 2.1014300000, 5.4601500000", \
                        "0.1013120000, 0.1254590000, 0.1943800000, 0.3700920000, 0.8419560000, 2.1014200000, 5.4601400000", \
                        "0.1012260000, 0.1254190000, 0.1943800000, 0.3700780000, 0.8419600000, 2.1014200000, 5.4601400000", \
                        "0.1002230000, 0.1249110000, 0.1943010000, 0.3700900000, 0.8419560000, 2.1014400000, 5.4601500000", \
                        "0.1164590000, 0.1363760000, 0.1976680000, 0.3699650000, 0.8419560000, 2.1014400000, 5.4601400000", \
                        "0.1767690000, 0.1999370000, 0.2557400000, 0.3944420000, 0.8418750000, 2.1014400000, 5.4601400000", \
                        "0.2852240000, 0.3194770000, 0.3993770000, 0.5516950000, 0.9101380000, 2.1014400000, 5.4601500000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0230697000, 0.0271664000, 0.0386373000, 0.0676351000, 0.1454040000, 0.3530460000, 0.9069780000", \
                        "0.0283586000, 0.0325462000, 0.0441708000, 0.0732956000, 0.1511410000, 0.3588190000, 0.9127650000", \
                        "0.0404671000, 0.0450957000, 0.0568672000, 0.0861625000, 0.1641330000, 0.3718750000, 0.9258490000", \
                        "0.0592066000, 0.0668637000, 0.0841063000, 0.1157040000, 0.1937780000, 0.4016060000, 0.9556180000", \
                        "0.0845212000, 0.0971043000, 0.1254450000, 0.1755230000, 0.2627180000, 0.4704740000, 1.0244800000", \
                        "0.1136090000, 0.1345100000, 0.1813280000, 0.2634030000, 0.4013930000, 0.6299130000, 1.1834400000", \
                        "0.1317070000, 0.1667570000, 0.2449930000, 0.3809300000, 0.6062640000, 0.9607160000, 1.5505700000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0209492000, 0.0269276000, 0.0432839000, 0.0825814000, 0.1861910000, 0.4628890000, 1.2012700000", \
                        "0.0209670000, 0.0269296000, 0.0432887000, 0.0825869000, 0.1861930000, 0.4628930000, 1.2012700000", \
                        "0.0244548000, 0.0292138000, 0.0438235000, 0.0826028000, 0.1861960000, 0.4628960000, 1.2012800000", \
                        "0.0413959000, 0.0451539000, 0.0552862000, 0.0865622000, 0.1862180000, 0.4629010000, 1.2012800000", \
                        "0.0735625000, 0.0783795000, 0.0912067000, 0.1188080000, 0.1972420000, 0.4629040000, 1.2012800000", \
                        "0.1319000000, 0.1386350000, 0.1567440000, 0.1955020000, 0.2736000000, 0.4853990000, 1.2012800000", \
                        "0.2391580000, 0.2495050000, 0.2769920000, 0.3346420000, 0.4478190000, 0.6547310000, 1.2390900000");
                }
            }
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
        cell_leakage_power : 0.0077521050;
        leakage_power () {
            value : 0.0091378900;
            when : "!A";
        }
        leakage_power () {
            value : 0.0063663200;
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
            capacitance : 0.0024745594;
            rise_capacitance : 0.0024767313;
            fall_capacitance : 0.0024723875;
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
                    values("0.0058506240, 0.0059276800, 0.0060295360, 0.0060993600, 0.0061316800, 0.0061488000, 0.0060880000", \
                        "0.0056735200, 0.0057595520, 0.0058979680, 0.0060220800, 0.0060985600, 0.0061312000, 0.0060848000", \
                        "0.0055199840, 0.0055869760, 0.0057230400, 0.0058929600, 0.0060296000, 0.0061024000, 0.0060720000", \
                        "0.0054319520, 0.0054695680, 0.0055638720, 0.0057212800, 0.0059091200, 0.0060448000, 0.0060544000", \
                        "0.0054289120, 0.0054438880, 0.0054851680, 0.0055801600, 0.0057499200, 0.0059376000, 0.0060240000", \
                        "0.0055703840, 0.0055568480, 0.0055428960, 0.0055536000, 0.0056297600, 0.0057920000, 0.0059520000", \
                        "0.0060575200, 0.0060030880, 0.0059063360, 0.0057929600, 0.0057076800, 0.0057216000, 0.0058496000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("-0.0002987152, -0.0002488816, -0.0001930176, -0.0001587594, -0.0001415522, -0.0001353062, -0.0001329139", \
                        "-0.0004508528, -0.0003727120, -0.0002689488, -0.0001954944, -0.0001575878, -0.0001410214, -0.0001351230", \
                        "-0.0006495136, -0.0005570000, -0.0004058160, -0.0002718176, -0.0001911248, -0.0001550459, -0.0001400827", \
                        "-0.0008173344, -0.0007478832, -0.0005959328, -0.0004054112, -0.0002592480, -0.0001839392, -0.0001519259", \
                        "-0.0008915008, -0.0008567472, -0.0007617808, -0.0005853216, -0.0003800272, -0.0002426032, -0.0001762784", \
                        "-0.0007803184, -0.0007855424, -0.0007741488, -0.0007008000, -0.0005288816, -0.0003397488, -0.0002220144", \
                        "-0.0002723360, -0.0003308768, -0.0004314784, -0.0005265552, -0.0005381904, -0.0004223904, -0.0002803520");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0357034000, 0.0444742000, 0.0687103000, 0.1293820000, 0.2916060000, 0.7245110000, 1.8792900000", \
                        "0.0410437000, 0.0498528000, 0.0743468000, 0.1353980000, 0.2979050000, 0.7309510000, 1.8857900000", \
                        "0.0551911000, 0.0638133000, 0.0882317000, 0.1495760000, 0.3125080000, 0.7458270000, 1.9007900000", \
                        "0.0870326000, 0.0975421000, 0.1219690000, 0.1831150000, 0.3463720000, 0.7801110000, 1.9353300000", \
                        "0.1405550000, 0.1582950000, 0.1964420000, 0.2628210000, 0.4258090000, 0.8598840000, 2.0154900000", \
                        "0.2272020000, 0.2574040000, 0.3221500000, 0.4303690000, 0.6109930000, 1.0446800000, 2.2005600000", \
                        "0.3679450000, 0.4179280000, 0.5267370000, 0.7097070000, 1.0021500000, 1.4720800000, 2.6272700000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0299083000, 0.0413698000, 0.0743234000, 0.1588450000, 0.3866090000, 0.9954040000, 2.6198100000", \
                        "0.0299167000, 0.0413759000, 0.0743234000, 0.1588460000, 0.3866100000, 0.9954060000, 2.6198100000", \
                        "0.0303351000, 0.0413989000, 0.0743292000, 0.1588490000, 0.3866140000, 0.9954070000, 2.6198100000", \
                        "0.0422047000, 0.0498390000, 0.0768271000, 0.1588800000, 0.3866210000, 0.9954120000, 2.6198100000", \
                        "0.0717053000, 0.0820049000, 0.1049020000, 0.1685710000, 0.3866130000, 0.9954090000, 2.6198100000", \
                        "0.1248370000, 0.1413960000, 0.1767560000, 0.2390950000, 0.4088260000, 0.9954120000, 2.6198100000", \
                        "0.2148130000, 0.2439110000, 0.3042560000, 0.4024790000, 0.5681990000, 1.0354800000, 2.6198100000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0202319000, 0.0243644000, 0.0358647000, 0.0648515000, 0.1425800000, 0.3501390000, 0.9038710000", \
                        "0.0253227000, 0.0295377000, 0.0411879000, 0.0703063000, 0.1481100000, 0.3557030000, 0.9094480000", \
                        "0.0365929000, 0.0417380000, 0.0536820000, 0.0829618000, 0.1608930000, 0.3685480000, 0.9223210000", \
                        "0.0531491000, 0.0615444000, 0.0799193000, 0.1123860000, 0.1904010000, 0.3981370000, 0.9519490000", \
                        "0.0754653000, 0.0892052000, 0.1191950000, 0.1709330000, 0.2593090000, 0.4669380000, 1.0207400000", \
                        "0.0996761000, 0.1225980000, 0.1722310000, 0.2567380000, 0.3967430000, 0.6263890000, 1.1796700000", \
                        "0.1100070000, 0.1483790000, 0.2313430000, 0.3713920000, 0.5995770000, 0.9561270000, 1.5468300000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0134424000, 0.0186429000, 0.0336099000, 0.0720233000, 0.1755550000, 0.4522980000, 1.1907200000", \
                        "0.0134642000, 0.0186593000, 0.0336192000, 0.0720252000, 0.1755560000, 0.4522990000, 1.1907200000", \
                        "0.0182765000, 0.0220034000, 0.0345973000, 0.0720380000, 0.1755650000, 0.4523000000, 1.1907200000", \
                        "0.0307496000, 0.0358716000, 0.0474363000, 0.0768413000, 0.1755850000, 0.4523110000, 1.1907200000", \
                        "0.0534909000, 0.0611775000, 0.0783262000, 0.1098110000, 0.1875110000, 0.4523100000, 1.1907200000", \
                        "0.0959386000, 0.1081390000, 0.1345100000, 0.1810760000, 0.2646460000, 0.4756180000, 1.1907200000", \
                        "0.1743190000, 0.1948000000, 0.2376740000, 0.3097170000, 0.4333980000, 0.6462230000, 1.2292000000");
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
        cell_leakage_power : 0.0000000638;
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
