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
    cell ("ep12_a21oi_1") {
        area : 7.5072;
        cell_leakage_power : 0.0015101216;
        leakage_power () {
            value : 0.0002277990;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0027110800;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0003723400;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0027110800;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 0.0004149020;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0027110800;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0002272920;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0027054000;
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
            capacitance : 0.0025338917;
            rise_capacitance : 0.0025519389;
            fall_capacitance : 0.0025158444;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0027395194;
            rise_capacitance : 0.0027420167;
            fall_capacitance : 0.0027370222;
            max_transition : 1.5000000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0026944111;
            rise_capacitance : 0.0026975056;
            fall_capacitance : 0.0026913167;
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
                    values("0.0137995740, 0.0138157200, 0.0138490200, 0.0138801600, 0.0139066200, 0.0137988000, 0.0113364000", \
                        "0.0136599660, 0.0136888740, 0.0137422800, 0.0138040200, 0.0138621600, 0.0137682000, 0.0113634000", \
                        "0.0135129780, 0.0135436680, 0.0136110600, 0.0137070000, 0.0138036600, 0.0137538000, 0.0114552000", \
                        "0.0134091000, 0.0134317080, 0.0134865000, 0.0135865800, 0.0137206800, 0.0137484000, 0.0116928000", \
                        "0.0133547040, 0.0133704360, 0.0134085600, 0.0134829000, 0.0136125000, 0.0137196000, 0.0121626000", \
                        "0.0133755480, 0.0133816140, 0.0134011800, 0.0134431200, 0.0135289800, 0.0136638000, 0.0128718000", \
                        "0.0137999880, 0.0137710080, 0.0137165400, 0.0136569600, 0.0136233000, 0.0136566000, 0.0135288000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0022548060, 0.0022575780, 0.0022644000, 0.0022786740, 0.0023106420, 0.0023607000, 0.0024296040", \
                        "0.0021419100, 0.0021490560, 0.0021627540, 0.0021831120, 0.0022162680, 0.0022709520, 0.0023401800", \
                        "0.0019855440, 0.0020041380, 0.0020395800, 0.0020824200, 0.0021311460, 0.0021907980, 0.0022655160", \
                        "0.0018020340, 0.0018345420, 0.0018940860, 0.0019738800, 0.0020574540, 0.0021365280, 0.0022174020", \
                        "0.0016355286, 0.0016606872, 0.0017266662, 0.0018372420, 0.0019706040, 0.0020872260, 0.0021854880", \
                        "0.0016478226, 0.0016572564, 0.0016867494, 0.0017592714, 0.0018915480, 0.0020385540, 0.0021604320", \
                        "0.0022311000, 0.0021998700, 0.0021367800, 0.0020612520, 0.0020292300, 0.0020846700, 0.0021776940");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0910804000, 0.1036110000, 0.1391250000, 0.2291310000, 0.4702670000, 1.1135800000, 2.8290500000", \
                        "0.0961149000, 0.1087520000, 0.1444820000, 0.2347520000, 0.4761250000, 1.1195500000, 2.8350500000", \
                        "0.1088310000, 0.1214770000, 0.1573280000, 0.2479020000, 0.4896310000, 1.1333300000, 2.8489800000", \
                        "0.1370650000, 0.1496770000, 0.1854140000, 0.2760310000, 0.5181160000, 1.1622400000, 2.8782100000", \
                        "0.1946490000, 0.2092300000, 0.2475330000, 0.3381590000, 0.5803210000, 1.2248500000, 2.9412400000", \
                        "0.2943620000, 0.3148500000, 0.3662920000, 0.4750620000, 0.7219430000, 1.3669400000, 3.0838700000", \
                        "0.4583650000, 0.4904110000, 0.5693110000, 0.7252470000, 1.0332400000, 1.6928400000, 3.4110000000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0704675000, 0.0873132000, 0.1355340000, 0.2586220000, 0.5893600000, 1.4723500000, 3.8273800000", \
                        "0.0704793000, 0.0873240000, 0.1355340000, 0.2586180000, 0.5893640000, 1.4723500000, 3.8273800000", \
                        "0.0705305000, 0.0873466000, 0.1355480000, 0.2586250000, 0.5893620000, 1.4723600000, 3.8273800000", \
                        "0.0714342000, 0.0878539000, 0.1356550000, 0.2586440000, 0.5893690000, 1.4723500000, 3.8273800000", \
                        "0.0867632000, 0.1011620000, 0.1439980000, 0.2603480000, 0.5893660000, 1.4723500000, 3.8273800000", \
                        "0.1277750000, 0.1441140000, 0.1878780000, 0.2919340000, 0.5961220000, 1.4723500000, 3.8273800000", \
                        "0.2116590000, 0.2328570000, 0.2865190000, 0.4023430000, 0.6777570000, 1.4861100000, 3.8273800000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0348080000, 0.0398908000, 0.0536170000, 0.0867734000, 0.1731940000, 0.4014960000, 1.0087800000", \
                        "0.0390811000, 0.0441622000, 0.0578946000, 0.0910641000, 0.1774870000, 0.4058050000, 1.0131000000", \
                        "0.0482785000, 0.0532604000, 0.0669398000, 0.1001580000, 0.1866350000, 0.4149730000, 1.0222900000", \
                        "0.0653514000, 0.0713767000, 0.0867091000, 0.1207300000, 0.2074390000, 0.4359120000, 1.0432800000", \
                        "0.0894016000, 0.0981368000, 0.1194800000, 0.1626910000, 0.2551890000, 0.4843160000, 1.0919700000", \
                        "0.1123970000, 0.1260670000, 0.1594400000, 0.2247180000, 0.3484540000, 0.5947030000, 1.2038000000", \
                        "0.1109120000, 0.1328050000, 0.1863270000, 0.2905050000, 0.4816090000, 0.8126050000, 1.4584600000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0271632000, 0.0329751000, 0.0494643000, 0.0915146000, 0.2051090000, 0.5092350000, 1.3207100000", \
                        "0.0270118000, 0.0328704000, 0.0494203000, 0.0915062000, 0.2051040000, 0.5092370000, 1.3207100000", \
                        "0.0276609000, 0.0332401000, 0.0493980000, 0.0914908000, 0.2051120000, 0.5092350000, 1.3207100000", \
                        "0.0349609000, 0.0401990000, 0.0546100000, 0.0934408000, 0.2051380000, 0.5092390000, 1.3207100000", \
                        "0.0530929000, 0.0592738000, 0.0751964000, 0.1120570000, 0.2122540000, 0.5092460000, 1.3207100000", \
                        "0.0885704000, 0.0973649000, 0.1189700000, 0.1632120000, 0.2613330000, 0.5258800000, 1.3207100000", \
                        "0.1541540000, 0.1676240000, 0.2001410000, 0.2629300000, 0.3841910000, 0.6407220000, 1.3518600000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0112460040, 0.0113450400, 0.0114958800, 0.0116206200, 0.0116983800, 0.0116100000, 0.0091692000", \
                        "0.0109855980, 0.0110972160, 0.0112989600, 0.0115086600, 0.0116604000, 0.0116100000, 0.0092358000", \
                        "0.0107428500, 0.0108277020, 0.0110181600, 0.0112917600, 0.0115452000, 0.0115812000, 0.0093330000", \
                        "0.0105934500, 0.0106443000, 0.0107679600, 0.0110050200, 0.0113326200, 0.0115092000, 0.0095436000", \
                        "0.0105186600, 0.0105488640, 0.0106209000, 0.0107667000, 0.0110464200, 0.0113490000, 0.0099450000", \
                        "0.0105388020, 0.0105487380, 0.0105805800, 0.0106531200, 0.0108140400, 0.0111096000, 0.0105192000", \
                        "0.0110399400, 0.0109864980, 0.0109042200, 0.0108360000, 0.0108250200, 0.0109386000, 0.0109818000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0022512420, 0.0022558320, 0.0022653000, 0.0022816980, 0.0023149440, 0.0023655240, 0.0024346260", \
                        "0.0021129480, 0.0021261420, 0.0021492900, 0.0021780360, 0.0022164120, 0.0022735440, 0.0023436360", \
                        "0.0019071540, 0.0019371420, 0.0019925640, 0.0020578500, 0.0021214620, 0.0021887280, 0.0022667400", \
                        "0.0016612380, 0.0017068248, 0.0017941752, 0.0019108800, 0.0020281680, 0.0021254580, 0.0022150080", \
                        "0.0015132024, 0.0015392358, 0.0016132842, 0.0017488152, 0.0019187460, 0.0020640780, 0.0021778740", \
                        "0.0017080452, 0.0016974198, 0.0016896834, 0.0017253306, 0.0018495360, 0.0020126520, 0.0021496680", \
                        "0.0027531900, 0.0026832060, 0.0025314300, 0.0023177340, 0.0021429720, 0.0021205080, 0.0021892680");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0730315000, 0.0861130000, 0.1223570000, 0.2128530000, 0.4541920000, 1.0975400000, 2.8129900000", \
                        "0.0770700000, 0.0902456000, 0.1269470000, 0.2181750000, 0.4601120000, 1.1037700000, 2.8193600000", \
                        "0.0890543000, 0.1019840000, 0.1385610000, 0.2303300000, 0.4731690000, 1.1174700000, 2.8333800000", \
                        "0.1169710000, 0.1296920000, 0.1656890000, 0.2571150000, 0.5006140000, 1.1459100000, 2.8624800000", \
                        "0.1685190000, 0.1848760000, 0.2262660000, 0.3181630000, 0.5613600000, 1.2074700000, 2.9250200000", \
                        "0.2540690000, 0.2786660000, 0.3367450000, 0.4517850000, 0.7017660000, 1.3480600000, 3.0666500000", \
                        "0.3928130000, 0.4318620000, 0.5229180000, 0.6919250000, 1.0094600000, 1.6726400000, 3.3922900000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0545687000, 0.0712796000, 0.1192430000, 0.2419800000, 0.5722650000, 1.4547700000, 3.8093100000", \
                        "0.0546210000, 0.0713059000, 0.1192540000, 0.2419880000, 0.5722670000, 1.4547600000, 3.8093100000", \
                        "0.0547408000, 0.0713652000, 0.1192650000, 0.2419940000, 0.5722760000, 1.4547600000, 3.8093000000", \
                        "0.0573796000, 0.0728877000, 0.1194740000, 0.2420050000, 0.5722770000, 1.4547700000, 3.8093000000", \
                        "0.0759314000, 0.0906106000, 0.1309550000, 0.2447300000, 0.5722840000, 1.4547700000, 3.8093000000", \
                        "0.1179370000, 0.1343630000, 0.1778910000, 0.2803420000, 0.5803210000, 1.4547700000, 3.8093000000", \
                        "0.2016500000, 0.2229870000, 0.2770900000, 0.3928470000, 0.6662490000, 1.4696800000, 3.8093000000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0311714000, 0.0362771000, 0.0500338000, 0.0832084000, 0.1696360000, 0.3979400000, 1.0052300000", \
                        "0.0353667000, 0.0404670000, 0.0542353000, 0.0874395000, 0.1738840000, 0.4022130000, 1.0095100000", \
                        "0.0459992000, 0.0508626000, 0.0644691000, 0.0977013000, 0.1842070000, 0.4125600000, 1.0198800000", \
                        "0.0649073000, 0.0717439000, 0.0882546000, 0.1219930000, 0.2084760000, 0.4368540000, 1.0441800000", \
                        "0.0875348000, 0.0978603000, 0.1229930000, 0.1720160000, 0.2656070000, 0.4936910000, 1.1009100000", \
                        "0.1060470000, 0.1218450000, 0.1605210000, 0.2361350000, 0.3766380000, 0.6260710000, 1.2323200000", \
                        "0.0971704000, 0.1212890000, 0.1806920000, 0.2977630000, 0.5153980000, 0.8880110000, 1.5371200000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0273828000, 0.0331455000, 0.0495558000, 0.0915385000, 0.2051100000, 0.5092350000, 1.3207100000", \
                        "0.0270198000, 0.0329097000, 0.0494576000, 0.0915205000, 0.2051050000, 0.5092370000, 1.3207100000", \
                        "0.0282836000, 0.0335546000, 0.0493174000, 0.0914771000, 0.2051130000, 0.5092350000, 1.3207100000", \
                        "0.0399481000, 0.0453843000, 0.0587296000, 0.0947055000, 0.2051300000, 0.5092430000, 1.3207100000", \
                        "0.0624968000, 0.0702165000, 0.0886279000, 0.1254700000, 0.2167900000, 0.5092390000, 1.3207100000", \
                        "0.1027660000, 0.1146290000, 0.1422970000, 0.1943090000, 0.2936560000, 0.5357040000, 1.3207100000", \
                        "0.1724820000, 0.1915000000, 0.2353200000, 0.3151350000, 0.4572430000, 0.7132850000, 1.3687100000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0115235460, 0.0115854660, 0.0117010800, 0.0118173600, 0.0118949400, 0.0117972000, 0.0093402000", \
                        "0.0112863420, 0.0113527080, 0.0114894000, 0.0116652600, 0.0118184400, 0.0117666000, 0.0093798000", \
                        "0.0110612880, 0.0111128940, 0.0112352400, 0.0114382800, 0.0116703000, 0.0117126000, 0.0094644000", \
                        "0.0109371240, 0.0109656720, 0.0110403000, 0.0111947400, 0.0114483600, 0.0116136000, 0.0096570000", \
                        "0.0109845720, 0.0109883160, 0.0110062800, 0.0110698200, 0.0112327200, 0.0114534000, 0.0100350000", \
                        "0.0113725080, 0.0113446440, 0.0112908600, 0.0112276800, 0.0112134600, 0.0113238000, 0.0106200000", \
                        "0.0125881740, 0.0125090280, 0.0123395400, 0.0120772800, 0.0117561600, 0.0115218000, 0.0112626000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("-0.0003683916, -0.0002969712, -0.0002103300, -0.0001485034, -0.0001157211, -0.0001020838, -0.0000968265", \
                        "-0.0005136750, -0.0004057128, -0.0002508444, -0.0001300723, -0.0000599402, -0.0000289957, -0.0000165027", \
                        "-0.0007399530, -0.0006125796, -0.0003949020, -0.0001860660, -0.0000487375, 0.0000167830, 0.0000436480", \
                        "-0.0009752760, -0.0008797086, -0.0006600384, -0.0003617226, -0.0001214023, 0.0000072219, 0.0000635283", \
                        "-0.0010647108, -0.0010245798, -0.0008914068, -0.0006215220, -0.0002936538, -0.0000670498, 0.0000435764", \
                        "-0.0007108470, -0.0007505190, -0.0007878744, -0.0007266276, -0.0004826664, -0.0001925388, -0.0000106825", \
                        "0.0007724502, 0.0006039396, 0.0002864250, -0.0000868712, -0.0002839608, -0.0002017512, -0.0000360396");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0731582000, 0.0860927000, 0.1223440000, 0.2130990000, 0.4546460000, 1.0979400000, 2.8130800000", \
                        "0.0764654000, 0.0894309000, 0.1258940000, 0.2171660000, 0.4593380000, 1.1030100000, 2.8183200000", \
                        "0.0872263000, 0.1000470000, 0.1363610000, 0.2278450000, 0.4706980000, 1.1150500000, 2.8307300000", \
                        "0.1158020000, 0.1283320000, 0.1641380000, 0.2551080000, 0.4980930000, 1.1431900000, 2.8595300000", \
                        "0.1775640000, 0.1934980000, 0.2328290000, 0.3224470000, 0.5643940000, 1.2095100000, 2.9265800000", \
                        "0.2771000000, 0.3014550000, 0.3611560000, 0.4783090000, 0.7220630000, 1.3652900000, 3.0821200000", \
                        "0.4424720000, 0.4785790000, 0.5684680000, 0.7466740000, 1.0793600000, 1.7299800000, 3.4432900000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0703311000, 0.0872394000, 0.1355200000, 0.2586210000, 0.5893600000, 1.4723500000, 3.8273800000", \
                        "0.0702706000, 0.0872135000, 0.1355140000, 0.2586180000, 0.5893640000, 1.4723500000, 3.8273800000", \
                        "0.0700240000, 0.0870740000, 0.1355000000, 0.2586240000, 0.5893620000, 1.4723600000, 3.8273800000", \
                        "0.0727321000, 0.0881618000, 0.1349460000, 0.2586300000, 0.5893690000, 1.4723500000, 3.8273800000", \
                        "0.0993163000, 0.1132440000, 0.1509200000, 0.2610660000, 0.5893630000, 1.4723500000, 3.8273800000", \
                        "0.1493380000, 0.1692840000, 0.2171510000, 0.3131360000, 0.5984350000, 1.4723500000, 3.8273800000", \
                        "0.2316930000, 0.2620560000, 0.3334270000, 0.4670280000, 0.7247860000, 1.4889500000, 3.8273800000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0158711000, 0.0186046000, 0.0262108000, 0.0453389000, 0.0965447000, 0.2332040000, 0.5977050000", \
                        "0.0206288000, 0.0234056000, 0.0311047000, 0.0503309000, 0.1016000000, 0.2382900000, 0.6028040000", \
                        "0.0286826000, 0.0328702000, 0.0423529000, 0.0617414000, 0.1130780000, 0.2498070000, 0.6143400000", \
                        "0.0379894000, 0.0446250000, 0.0597502000, 0.0869119000, 0.1394460000, 0.2761530000, 0.6406810000", \
                        "0.0452242000, 0.0558914000, 0.0801485000, 0.1234700000, 0.1981730000, 0.3374640000, 0.7017780000", \
                        "0.0401923000, 0.0573104000, 0.0960430000, 0.1652760000, 0.2837390000, 0.4762420000, 0.8432820000", \
                        "-0.0046324100, 0.0222988000, 0.0839164000, 0.1943380000, 0.3831430000, 0.6866650000, 1.1695100000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0137139000, 0.0175817000, 0.0279113000, 0.0531034000, 0.1203110000, 0.2998390000, 0.7788440000", \
                        "0.0145002000, 0.0179462000, 0.0279195000, 0.0531103000, 0.1203120000, 0.2998400000, 0.7788460000", \
                        "0.0219617000, 0.0241169000, 0.0314579000, 0.0536883000, 0.1203250000, 0.2998450000, 0.7788480000", \
                        "0.0373833000, 0.0403314000, 0.0480217000, 0.0651253000, 0.1222410000, 0.2998560000, 0.7788540000", \
                        "0.0645720000, 0.0687239000, 0.0796235000, 0.1025910000, 0.1499920000, 0.3032560000, 0.7788540000", \
                        "0.1129590000, 0.1191550000, 0.1355220000, 0.1695930000, 0.2360570000, 0.3637360000, 0.7828230000", \
                        "0.2002610000, 0.2096660000, 0.2348360000, 0.2872530000, 0.3874570000, 0.5641630000, 0.9055780000");
                }
            }
        }
    }
    cell ("ep12_decap_4") {
        area : 7.5072;
        cell_leakage_power : 0.0000000031;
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
        cell_leakage_power : 0.0014595490;
        leakage_power () {
            value : 0.0002080980;
            when : "!A";
        }
        leakage_power () {
            value : 0.0027110000;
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
            capacitance : 0.0025268694;
            rise_capacitance : 0.0025297889;
            fall_capacitance : 0.0025239500;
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
                    values("0.0071062740, 0.0072317160, 0.0074212200, 0.0075715200, 0.0076527000, 0.0076950000, 0.0077076000", \
                        "0.0068846220, 0.0069888600, 0.0071881200, 0.0074122200, 0.0075754800, 0.0076572000, 0.0076950000", \
                        "0.0067443120, 0.0068082660, 0.0069534000, 0.0071847000, 0.0074300400, 0.0075870000, 0.0076608000", \
                        "0.0067221000, 0.0067469040, 0.0068140800, 0.0069667200, 0.0072167400, 0.0074628000, 0.0076014000", \
                        "0.0068718240, 0.0068597820, 0.0068542200, 0.0068891400, 0.0070277400, 0.0072720000, 0.0074970000", \
                        "0.0074339460, 0.0073654200, 0.0072505800, 0.0071256600, 0.0070567200, 0.0071334000, 0.0073422000", \
                        "0.0090610920, 0.0088801200, 0.0085609800, 0.0081576000, 0.0077178600, 0.0073908000, 0.0073134000");
                }
                fall_power ("power_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("-0.0006329538, -0.0005494608, -0.0004494834, -0.0003852684, -0.0003534012, -0.0003406608, -0.0003360618", \
                        "-0.0008616456, -0.0007483104, -0.0005815854, -0.0004527306, -0.0003827196, -0.0003522222, -0.0003402288", \
                        "-0.0011078442, -0.0009928512, -0.0007929180, -0.0005834520, -0.0004439358, -0.0003775734, -0.0003500784", \
                        "-0.0012556602, -0.0011893266, -0.0010310832, -0.0007873884, -0.0005590314, -0.0004288752, -0.0003710232", \
                        "-0.0011996046, -0.0011911896, -0.0011393568, -0.0009830574, -0.0007324650, -0.0005232438, -0.0004120542", \
                        "-0.0006879510, -0.0007626816, -0.0008683380, -0.0009245952, -0.0008381448, -0.0006369336, -0.0004737510", \
                        "0.0009710532, 0.0007604946, 0.0003755394, -0.0000748193, -0.0004331592, -0.0005457168, -0.0004765824");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0254215000, 0.0318655000, 0.0496206000, 0.0937221000, 0.2111230000, 0.5240430000, 1.3585800000", \
                        "0.0307023000, 0.0370277000, 0.0548022000, 0.0991792000, 0.2168870000, 0.5299870000, 1.3646100000", \
                        "0.0444244000, 0.0505180000, 0.0679808000, 0.1123190000, 0.2303350000, 0.5437350000, 1.3785200000", \
                        "0.0688844000, 0.0785679000, 0.0998920000, 0.1438520000, 0.2617890000, 0.5754940000, 1.4105500000", \
                        "0.1091760000, 0.1248060000, 0.1588490000, 0.2177940000, 0.3361120000, 0.6496590000, 1.4849800000", \
                        "0.1763760000, 0.2010030000, 0.2555560000, 0.3499980000, 0.5082600000, 0.8221930000, 1.6571400000", \
                        "0.2968080000, 0.3333140000, 0.4167730000, 0.5666480000, 0.8196700000, 1.2220300000, 2.0551400000");
                }
                rise_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0208765000, 0.0292715000, 0.0534027000, 0.1152910000, 0.2820590000, 0.7278100000, 1.9171800000", \
                        "0.0208786000, 0.0292796000, 0.0534039000, 0.1152930000, 0.2820600000, 0.7278120000, 1.9171800000", \
                        "0.0241628000, 0.0310061000, 0.0534124000, 0.1152990000, 0.2820630000, 0.7278140000, 1.9171800000", \
                        "0.0382710000, 0.0448493000, 0.0616336000, 0.1161980000, 0.2820790000, 0.7278190000, 1.9171800000", \
                        "0.0627714000, 0.0725939000, 0.0943201000, 0.1378700000, 0.2840250000, 0.7278210000, 1.9171800000", \
                        "0.1034930000, 0.1197930000, 0.1545240000, 0.2137670000, 0.3320760000, 0.7299800000, 1.9171800000", \
                        "0.1699690000, 0.1956990000, 0.2529470000, 0.3496410000, 0.5079670000, 0.8274560000, 1.9178300000");
                }
                cell_fall ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0139281000, 0.0166851000, 0.0243060000, 0.0434120000, 0.0945510000, 0.2310580000, 0.5952100000", \
                        "0.0184996000, 0.0213461000, 0.0290427000, 0.0482466000, 0.0994490000, 0.2359850000, 0.6001500000", \
                        "0.0251852000, 0.0297879000, 0.0399352000, 0.0595290000, 0.1107940000, 0.2473710000, 0.6115540000", \
                        "0.0326538000, 0.0399760000, 0.0560700000, 0.0841961000, 0.1370980000, 0.2736380000, 0.6378200000", \
                        "0.0375611000, 0.0492018000, 0.0748295000, 0.1194640000, 0.1953740000, 0.3349320000, 0.6988840000", \
                        "0.0290900000, 0.0476533000, 0.0885296000, 0.1596460000, 0.2796010000, 0.4733700000, 0.8403840000", \
                        "-0.0198034000, 0.0092271400, 0.0736371000, 0.1865830000, 0.3773180000, 0.6823130000, 1.1664300000");
                }
                fall_transition ("delay_7_7") {
                    index_1("0.0100000000, 0.0230000000, 0.0530000000, 0.1220000000, 0.2820000000, 0.6510000000, 1.5000000000");
                    index_2("0.0005000000, 0.0013000000, 0.0036000000, 0.0095000000, 0.0254000000, 0.0679000000, 0.1813000000");
                    values("0.0083584600, 0.0117279000, 0.0214370000, 0.0463542000, 0.1135160000, 0.2930390000, 0.7720520000", \
                        "0.0096736400, 0.0124588000, 0.0214535000, 0.0463605000, 0.1135160000, 0.2930400000, 0.7720530000", \
                        "0.0158436000, 0.0188071000, 0.0258200000, 0.0471869000, 0.1135310000, 0.2930440000, 0.7720540000", \
                        "0.0267116000, 0.0311717000, 0.0410775000, 0.0595406000, 0.1157350000, 0.2930550000, 0.7720580000", \
                        "0.0458612000, 0.0528210000, 0.0679870000, 0.0949237000, 0.1444440000, 0.2967140000, 0.7720610000", \
                        "0.0804653000, 0.0914886000, 0.1153680000, 0.1566830000, 0.2284070000, 0.3580440000, 0.7762060000", \
                        "0.1439180000, 0.1613320000, 0.1992480000, 0.2643830000, 0.3743870000, 0.5568460000, 0.8997480000");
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
        cell_leakage_power : -0.0000000703;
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
