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
        cell_leakage_power : 0.0064249538;
        leakage_power () {
            value : 0.0073724400;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0038088100;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0108233000;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0038088500;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 0.0104850000;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0038088100;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0076011200;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0036913000;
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
            capacitance : 0.0024796875;
            rise_capacitance : 0.0024971938;
            fall_capacitance : 0.0024621812;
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
            capacitance : 0.0026428000;
            rise_capacitance : 0.0026455125;
            fall_capacitance : 0.0026400875;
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
                    values("0.0110005280, 0.0110075040, 0.0110219200, 0.0110337600, 0.0110217600, 0.0093968000, -0.0057728000", \
                        "0.0109189120, 0.0109327200, 0.0109568000, 0.0109849600, 0.0109891200, 0.0094256000, -0.0055632000", \
                        "0.0108168480, 0.0108384320, 0.0108808000, 0.0109324800, 0.0109617600, 0.0095392000, -0.0050544000", \
                        "0.0107228480, 0.0107433920, 0.0107905600, 0.0108632000, 0.0109300800, 0.0097920000, -0.0038976000", \
                        "0.0106687200, 0.0106836640, 0.0107198400, 0.0107876800, 0.0108827200, 0.0102224000, -0.0014624000", \
                        "0.0106575840, 0.0106671200, 0.0106920000, 0.0107401600, 0.0108254400, 0.0106864000, 0.0027936000", \
                        "0.0107263680, 0.0107287680, 0.0107366400, 0.0107585600, 0.0108072000, 0.0108768000, 0.0078944000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0020820160, 0.0020847680, 0.0020913760, 0.0021077760, 0.0021388000, 0.0021921280, 0.0022646560", \
                        "0.0020130240, 0.0020173760, 0.0020267360, 0.0020433760, 0.0020773920, 0.0021313600, 0.0022036480", \
                        "0.0019155520, 0.0019282080, 0.0019453760, 0.0019722400, 0.0020108640, 0.0020688480, 0.0021422720", \
                        "0.0017860480, 0.0018063680, 0.0018444800, 0.0018980480, 0.0019564640, 0.0020218080, 0.0020995680", \
                        "0.0016482720, 0.0016698880, 0.0017236480, 0.0018086560, 0.0019010400, 0.0019875200, 0.0020744320", \
                        "0.0015694528, 0.0015863744, 0.0016299840, 0.0017144000, 0.0018352160, 0.0019530880, 0.0020551840", \
                        "0.0016693920, 0.0016723840, 0.0016855360, 0.0017219200, 0.0018075200, 0.0019288640, 0.0020426400");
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
                        "0.5867860000, 0.6244050000, 0.7170910000, 0.9051210000, 1.2960200000, 2.2346500000, 4.7307500000");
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
                    values("0.0573273000, 0.0655460000, 0.0879709000, 0.1426450000, 0.2856850000, 0.6639140000, 1.6699700000", \
                        "0.0625056000, 0.0707317000, 0.0931695000, 0.1478420000, 0.2909080000, 0.6691460000, 1.6752100000", \
                        "0.0732800000, 0.0815229000, 0.1040100000, 0.1587430000, 0.3018400000, 0.6801100000, 1.6861800000", \
                        "0.0965525000, 0.1049860000, 0.1273600000, 0.1822230000, 0.3254800000, 0.7038260000, 1.7099400000", \
                        "0.1386630000, 0.1493910000, 0.1767200000, 0.2359830000, 0.3797440000, 0.7584140000, 1.7646800000", \
                        "0.2029950000, 0.2191010000, 0.2586400000, 0.3381240000, 0.5029590000, 0.8838790000, 1.8907700000", \
                        "0.2827360000, 0.3090760000, 0.3732370000, 0.4974820000, 0.7286660000, 1.1686700000, 2.1799200000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0454839000, 0.0550992000, 0.0824986000, 0.1525050000, 0.3413130000, 0.8461940000, 2.1927100000", \
                        "0.0454355000, 0.0550608000, 0.0824748000, 0.1524890000, 0.3413180000, 0.8461950000, 2.1927100000", \
                        "0.0451796000, 0.0548998000, 0.0824218000, 0.1524880000, 0.3413130000, 0.8461970000, 2.1927100000", \
                        "0.0481337000, 0.0571497000, 0.0833166000, 0.1524500000, 0.3413270000, 0.8461960000, 2.1927100000", \
                        "0.0641811000, 0.0734068000, 0.0983065000, 0.1605500000, 0.3418500000, 0.8461980000, 2.1927100000", \
                        "0.1010380000, 0.1124440000, 0.1414980000, 0.2061060000, 0.3677450000, 0.8476090000, 2.1927100000", \
                        "0.1759200000, 0.1923820000, 0.2322970000, 0.3122360000, 0.4837190000, 0.9084410000, 2.1939300000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0090057280, 0.0090544800, 0.0091264000, 0.0091836800, 0.0091984000, 0.0076432000, -0.0073536000", \
                        "0.0088622560, 0.0089340640, 0.0090476800, 0.0091512000, 0.0092035200, 0.0077168000, -0.0071008000", \
                        "0.0086704000, 0.0087449120, 0.0088896000, 0.0090558400, 0.0091680000, 0.0078352000, -0.0065808000", \
                        "0.0085131200, 0.0085657280, 0.0086889600, 0.0088843200, 0.0090772800, 0.0080592000, -0.0054432000", \
                        "0.0084256960, 0.0084577600, 0.0085342400, 0.0086851200, 0.0089164800, 0.0084064000, -0.0030672000", \
                        "0.0083918560, 0.0084103680, 0.0084556800, 0.0085452800, 0.0087219200, 0.0087344000, 0.0010672000", \
                        "0.0084536480, 0.0084562560, 0.0084686400, 0.0085064000, 0.0085974400, 0.0087680000, 0.0059776000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0020853920, 0.0020885920, 0.0020960480, 0.0021130880, 0.0021444160, 0.0021978560, 0.0022704320", \
                        "0.0020041280, 0.0020109280, 0.0020238080, 0.0020445440, 0.0020808320, 0.0021354880, 0.0022080800", \
                        "0.0018747680, 0.0018917600, 0.0019229600, 0.0019621440, 0.0020076000, 0.0020694400, 0.0021447680", \
                        "0.0016942080, 0.0017246400, 0.0017853760, 0.0018637120, 0.0019408320, 0.0020174880, 0.0021001760", \
                        "0.0015174976, 0.0015508608, 0.0016233440, 0.0017377600, 0.0018638080, 0.0019734880, 0.0020702080", \
                        "0.0014892384, 0.0015020192, 0.0015413312, 0.0016331040, 0.0017799680, 0.0019259840, 0.0020449440", \
                        "0.0018062720, 0.0017899200, 0.0017603360, 0.0017414240, 0.0017883520, 0.0019073120, 0.0020316640");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.1078840000, 0.1263880000, 0.1782520000, 0.3090880000, 0.6594770000, 1.5944800000, 4.0878600000", \
                        "0.1122310000, 0.1310930000, 0.1836800000, 0.3152570000, 0.6661660000, 1.6014100000, 4.0949000000", \
                        "0.1243870000, 0.1432750000, 0.1963380000, 0.3289220000, 0.6807460000, 1.6165200000, 4.1102500000", \
                        "0.1547370000, 0.1732650000, 0.2259570000, 0.3590100000, 0.7120950000, 1.6489200000, 4.1432900000", \
                        "0.2192100000, 0.2395580000, 0.2921420000, 0.4245060000, 0.7781560000, 1.7163700000, 4.2118400000", \
                        "0.3303780000, 0.3584530000, 0.4277530000, 0.5727300000, 0.9259630000, 1.8649900000, 4.3618400000", \
                        "0.5104510000, 0.5564640000, 0.6630670000, 0.8645200000, 1.2656100000, 2.2055500000, 4.7037500000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0797588000, 0.1036250000, 0.1720710000, 0.3471200000, 0.8181520000, 2.0766700000, 5.4344300000", \
                        "0.0797945000, 0.1036450000, 0.1720810000, 0.3471300000, 0.8181460000, 2.0766600000, 5.4344300000", \
                        "0.0798758000, 0.1036890000, 0.1720920000, 0.3471380000, 0.8181590000, 2.0766600000, 5.4344200000", \
                        "0.0802532000, 0.1038680000, 0.1721270000, 0.3471520000, 0.8181650000, 2.0766700000, 5.4344200000", \
                        "0.0918695000, 0.1126890000, 0.1756460000, 0.3471790000, 0.8181630000, 2.0766700000, 5.4344200000", \
                        "0.1331840000, 0.1554910000, 0.2155060000, 0.3660740000, 0.8182600000, 2.0766700000, 5.4344200000", \
                        "0.2261670000, 0.2527530000, 0.3208760000, 0.4738800000, 0.8699490000, 2.0767100000, 5.4344200000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0517435000, 0.0599801000, 0.0824294000, 0.1371190000, 0.2801640000, 0.6583950000, 1.6644600000", \
                        "0.0562074000, 0.0644642000, 0.0869470000, 0.1416570000, 0.2847460000, 0.6629920000, 1.6690600000", \
                        "0.0672345000, 0.0755067000, 0.0980661000, 0.1528860000, 0.2960430000, 0.6743440000, 1.6804300000", \
                        "0.0941632000, 0.1025160000, 0.1246320000, 0.1795110000, 0.3228380000, 0.7012250000, 1.7073700000", \
                        "0.1389080000, 0.1515640000, 0.1823280000, 0.2425960000, 0.3857600000, 0.7642210000, 1.7704100000", \
                        "0.1989290000, 0.2185570000, 0.2663760000, 0.3594310000, 0.5324140000, 0.9103050000, 1.9162500000", \
                        "0.2664410000, 0.2974630000, 0.3731160000, 0.5200070000, 0.7892800000, 1.2491500000, 2.2530200000");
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
                    values("0.0093299360, 0.0093661440, 0.0094281600, 0.0094816000, 0.0094896000, 0.0079024000, 0.0045312000", \
                        "0.0091885440, 0.0092331360, 0.0093164800, 0.0094110400, 0.0094595200, 0.0079472000, 0.0045776000", \
                        "0.0090120960, 0.0090571520, 0.0091544000, 0.0092891200, 0.0093963200, 0.0080512000, 0.0046768000", \
                        "0.0088623840, 0.0088952800, 0.0089755200, 0.0091169600, 0.0092838400, 0.0082592000, 0.0048976000", \
                        "0.0087978720, 0.0088150240, 0.0088608000, 0.0089579200, 0.0091273600, 0.0085920000, 0.0053296000", \
                        "0.0088757760, 0.0088744160, 0.0088792000, 0.0089086400, 0.0090014400, 0.0089328000, 0.0059856000", \
                        "0.0092561760, 0.0092314720, 0.0091796800, 0.0091108800, 0.0090627200, 0.0090864000, 0.0065920000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("-0.0001276026, -0.0000870728, -0.0000397493, -0.0000064089, 0.0000112234, 0.0000186333, 0.0000215600", \
                        "-0.0002184496, -0.0001479712, -0.0000549299, 0.0000143090, 0.0000532251, 0.0000703750, 0.0000771538", \
                        "-0.0003785568, -0.0002816768, -0.0001298206, -0.0000011878, 0.0000785166, 0.0001153355, 0.0001303741", \
                        "-0.0005906944, -0.0004969696, -0.0003064432, -0.0000975955, 0.0000508856, 0.0001262480, 0.0001581411", \
                        "-0.0007538368, -0.0006936160, -0.0005371920, -0.0002947632, -0.0000546688, 0.0000887528, 0.0001546958", \
                        "-0.0007276736, -0.0007142176, -0.0006577072, -0.0004984272, -0.0002331296, -0.0000050766, 0.0001184562", \
                        "-0.0002969744, -0.0003422688, -0.0004123184, -0.0004450336, -0.0003438944, -0.0001225819, 0.0000574277");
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
                        "0.1002230000, 0.1249110000, 0.1943010000, 0.3700900000, 0.8419560000, 2.1014400000, 5.4601400000", \
                        "0.1164590000, 0.1363760000, 0.1976680000, 0.3699650000, 0.8419550000, 2.1014400000, 5.4601400000", \
                        "0.1767690000, 0.1999370000, 0.2557400000, 0.3944420000, 0.8418750000, 2.1014400000, 5.4601400000", \
                        "0.2852240000, 0.3194770000, 0.3993770000, 0.5516950000, 0.9101380000, 2.1014400000, 5.4601400000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0230711000, 0.0271679000, 0.0386389000, 0.0676370000, 0.1454060000, 0.3530510000, 0.9069870000", \
                        "0.0283600000, 0.0325477000, 0.0441723000, 0.0732974000, 0.1511430000, 0.3588240000, 0.9127750000", \
                        "0.0404689000, 0.0450972000, 0.0568688000, 0.0861644000, 0.1641350000, 0.3718800000, 0.9258590000", \
                        "0.0592101000, 0.0668667000, 0.0841086000, 0.1157060000, 0.1937810000, 0.4016110000, 0.9556280000", \
                        "0.0845277000, 0.0971096000, 0.1254490000, 0.1755260000, 0.2627210000, 0.4704790000, 1.0244900000", \
                        "0.1136220000, 0.1345200000, 0.1813370000, 0.2634100000, 0.4013970000, 0.6299180000, 1.1834500000", \
                        "0.1317370000, 0.1667830000, 0.2450140000, 0.3809450000, 0.6062740000, 0.9607240000, 1.5505800000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0209916000, 0.0269820000, 0.0433744000, 0.0826927000, 0.1862970000, 0.4629910000, 1.2013700000", \
                        "0.0210099000, 0.0269859000, 0.0433793000, 0.0826984000, 0.1862990000, 0.4629950000, 1.2013700000", \
                        "0.0245004000, 0.0292713000, 0.0439110000, 0.0827134000, 0.1863030000, 0.4629970000, 1.2013800000", \
                        "0.0415005000, 0.0452423000, 0.0553726000, 0.0866693000, 0.1863230000, 0.4630040000, 1.2013800000", \
                        "0.0737851000, 0.0785738000, 0.0913599000, 0.1189210000, 0.1973460000, 0.4630060000, 1.2013800000", \
                        "0.1322780000, 0.1389640000, 0.1569910000, 0.1956740000, 0.2737110000, 0.4855010000, 1.2013800000", \
                        "0.2397830000, 0.2500510000, 0.2774070000, 0.3349220000, 0.4479900000, 0.6548330000, 1.2391900000");
                }
            }
        }
    }
    cell ("ep12_decap_4") {
        area : 7.5072;
        cell_leakage_power : 0.0000000555;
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
        cell_leakage_power : 0.0051946300;
        leakage_power () {
            value : 0.0065804100;
            when : "!A";
        }
        leakage_power () {
            value : 0.0038088500;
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
                        "0.0056735200, 0.0057595360, 0.0058979520, 0.0060220800, 0.0060985600, 0.0061312000, 0.0060848000", \
                        "0.0055199840, 0.0055869760, 0.0057230240, 0.0058929600, 0.0060296000, 0.0061024000, 0.0060720000", \
                        "0.0054319520, 0.0054695520, 0.0055638560, 0.0057212800, 0.0059091200, 0.0060448000, 0.0060544000", \
                        "0.0054289120, 0.0054438720, 0.0054851520, 0.0055801600, 0.0057497600, 0.0059376000, 0.0060240000", \
                        "0.0055703680, 0.0055568480, 0.0055428800, 0.0055536000, 0.0056297600, 0.0057920000, 0.0059520000", \
                        "0.0060574880, 0.0060030720, 0.0059063200, 0.0057929600, 0.0057076800, 0.0057216000, 0.0058496000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("-0.0002987200, -0.0002488864, -0.0001930224, -0.0001587656, -0.0001415602, -0.0001353192, -0.0001329397", \
                        "-0.0004508576, -0.0003727168, -0.0002689552, -0.0001955008, -0.0001575960, -0.0001410344, -0.0001351490", \
                        "-0.0006495184, -0.0005570048, -0.0004058224, -0.0002718240, -0.0001911344, -0.0001550592, -0.0001401088", \
                        "-0.0008173392, -0.0007478880, -0.0005959392, -0.0004054192, -0.0002592560, -0.0001839536, -0.0001519526", \
                        "-0.0008915088, -0.0008567536, -0.0007617888, -0.0005853312, -0.0003800368, -0.0002426176, -0.0001763056", \
                        "-0.0007803296, -0.0007855536, -0.0007741600, -0.0007008112, -0.0005288944, -0.0003397664, -0.0002220448", \
                        "-0.0002723536, -0.0003308944, -0.0004314976, -0.0005265728, -0.0005382112, -0.0004224144, -0.0002803888");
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
                        "0.0551911000, 0.0638133000, 0.0882318000, 0.1495760000, 0.3125080000, 0.7458270000, 1.9007900000", \
                        "0.0870326000, 0.0975421000, 0.1219690000, 0.1831150000, 0.3463720000, 0.7801110000, 1.9353300000", \
                        "0.1405550000, 0.1582950000, 0.1964420000, 0.2628210000, 0.4258090000, 0.8598840000, 2.0154900000", \
                        "0.2272020000, 0.2574040000, 0.3221500000, 0.4303690000, 0.6109930000, 1.0446800000, 2.2005600000", \
                        "0.3679460000, 0.4179280000, 0.5267370000, 0.7097070000, 1.0021500000, 1.4720800000, 2.6272700000");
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
                        "0.0959385000, 0.1081390000, 0.1345100000, 0.1810760000, 0.2646460000, 0.4756180000, 1.1907200000", \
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
        cell_leakage_power : 0.0000000791;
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
