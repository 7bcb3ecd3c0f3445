/* pa15t__tt_025C_1v80.lib written by pasize views from the tables in build/char/tt and the abstracts in build/lef */
library ("pa15t__tt_025C_1v80") {
    technology ("cmos");
    delay_model      : "table_lookup";
    bus_naming_style : "%s[%d]";
    in_place_swap_mode : "match_footprint";

    /* Units */
    time_unit               : "1ns";
    voltage_unit            : "1V";
    current_unit            : "1mA";
    leakage_power_unit      : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");

    /* Thresholds */
    input_threshold_pct_rise      : 50;
    input_threshold_pct_fall      : 50;
    output_threshold_pct_rise     : 50;
    output_threshold_pct_fall     : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library      : 1.0;

    /* Operating conditions */
    nom_process     : 1.0;
    nom_voltage     : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process     : 1.0;
        voltage     : 1.8;
        temperature : 25;
        tree_type   : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";

    /* Supplies */
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);

    /* Table templates */
    lu_table_template ("delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_7") {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("pa15t__fill_1") {
        area               : 2.3460000000;
        cell_footprint     : "pa15t__fill";
        cell_leakage_power : 0.0000000000;
        dont_touch         : true;
        dont_use           : true;
        pg_pin ("VGND") {
            pg_type      : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type      : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type      : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type      : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        leakage_power () {
            value : 0.0000000000;
        }
    }

    cell ("pa15t__inv_2") {
        area               : 7.0380000000;
        cell_footprint     : "pa15t__inv";
        cell_leakage_power : 1.0152964800;
        pg_pin ("VGND") {
            pg_type      : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type      : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type      : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type      : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        leakage_power () {
            when  : "!A";
            value : 0.0039399336;
        }
        leakage_power () {
            when  : "A";
            value : 1.0152964800;
        }
        pin ("A") {
            direction          : "input";
            capacitance        : 0.0050890556;
            rise_capacitance   : 0.0050890556;
            fall_capacitance   : 0.0050883667;
            max_transition     : 1.5000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!A";
            max_capacitance    : 0.3300000000;
            max_transition     : 1.4147420000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0139073480, 0.0141317488, 0.0145658969, 0.0150603831, 0.0153525555, 0.0154843302, 0.0155321433", \
                            "0.0136275269, 0.0137585977, 0.0140759258, 0.0146249520, 0.0151338444, 0.0153835191, 0.0155123322", \
                            "0.0137170694, 0.0137492122, 0.0138590003, 0.0141673664, 0.0147336789, 0.0152124936, 0.0154061066", \
                            "0.0144002545, 0.0143476533, 0.0142574614, 0.0142114075, 0.0144119600, 0.0148956347, 0.0152710477", \
                            "0.0165007187, 0.0163296775, 0.0159869456, 0.0154710918, 0.0149521842, 0.0148126989, 0.0150585120", \
                            "0.0221054258, 0.0217239646, 0.0209438327, 0.0196770188, 0.0179859513, 0.0163351860, 0.0153353991", \
                            "0.0361276045, 0.0354370833, 0.0338993314, 0.0312596575, 0.0275815700, 0.0230772647, 0.0188122777");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("-0.0036275022, -0.0034231478, -0.0030904330, -0.0027982074, -0.0026526393, -0.0025964637, -0.0025777256", \
                            "-0.0041129373, -0.0039348629, -0.0035191861, -0.0030512445, -0.0027606864, -0.0026363808, -0.0025904987", \
                            "-0.0044965068, -0.0043616145, -0.0040153637, -0.0034687080, -0.0029805279, -0.0027290523, -0.0026311863", \
                            "-0.0043485697, -0.0043581814, -0.0042616626, -0.0038778889, -0.0032868928, -0.0028684852, -0.0026783512", \
                            "-0.0027210555, -0.0030024851, -0.0034617523, -0.0037490367, -0.0035163306, -0.0030524010, -0.0027609449", \
                            "0.0025872996, 0.0019474899, 0.0005917166, -0.0013526658, -0.0026542635, -0.0028866819, -0.0027345279", \
                            "0.0164669183, 0.0154280486, 0.0129767214, 0.0084052390, 0.0028028132, -0.0005784352, -0.0018196612");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0159427500, 0.0189773500, 0.0275882000, 0.0517624100, 0.1212192000, 0.3248398000, 0.9250555000", \
                            "0.0209565000, 0.0237788100, 0.0321265100, 0.0562998600, 0.1260180000, 0.3298372000, 0.9301521000", \
                            "0.0295351100, 0.0338891200, 0.0439950400, 0.0676928900, 0.1373748000, 0.3414270000, 0.9419068000", \
                            "0.0409561700, 0.0477291200, 0.0635035600, 0.0951513700, 0.1645320000, 0.3684289000, 0.9690286000", \
                            "0.0572723800, 0.0670228900, 0.0906687100, 0.1398486000, 0.2291816000, 0.4317819000, 1.0319450000", \
                            "0.0840461700, 0.0972902000, 0.1301072000, 0.2024500000, 0.3410151000, 0.5813269000, 1.1785480000", \
                            "0.1321527000, 0.1497783000, 0.1940737000, 0.2939573000, 0.4985143000, 0.8699863000, 1.5223860000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0113481100, 0.0130104500, 0.0176603000, 0.0307179600, 0.0685231000, 0.1796737000, 0.5074852000", \
                            "0.0152524300, 0.0173475300, 0.0222483700, 0.0354111500, 0.0733274600, 0.1845319000, 0.5123640000", \
                            "0.0200014100, 0.0233208400, 0.0310197100, 0.0465148100, 0.0844852000, 0.1957539000, 0.5236170000", \
                            "0.0248232800, 0.0299242900, 0.0419069200, 0.0661829300, 0.1105741000, 0.2217413000, 0.5495955000", \
                            "0.0276422700, 0.0353529400, 0.0535182900, 0.0908818600, 0.1595097000, 0.2822575000, 0.6096820000", \
                            "0.0224482300, 0.0339256000, 0.0611395400, 0.1175453000, 0.2229984000, 0.4070982000, 0.7492053000", \
                            "-0.0051961030, 0.0112657600, 0.0511121300, 0.1352137000, 0.2944262000, 0.5775881000, 1.0609090000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0117681300, 0.0157551500, 0.0275115400, 0.0621951100, 0.1645142000, 0.4664070000, 1.3571960000", \
                            "0.0130621600, 0.0163810700, 0.0275317500, 0.0622030800, 0.1645171000, 0.4664084000, 1.3571980000", \
                            "0.0208827600, 0.0238848400, 0.0319494200, 0.0625673700, 0.1645193000, 0.4664150000, 1.3571980000", \
                            "0.0328010400, 0.0378278800, 0.0492472300, 0.0740888000, 0.1651389000, 0.4664100000, 1.3572040000", \
                            "0.0518379000, 0.0596576800, 0.0779161200, 0.1135585000, 0.1885323000, 0.4666567000, 1.3572740000", \
                            "0.0856258800, 0.0961757100, 0.1228194000, 0.1796372000, 0.2798322000, 0.5069576000, 1.3575590000", \
                            "0.1554253000, 0.1681371000, 0.2022185000, 0.2831192000, 0.4429337000, 0.7100105000, 1.4147420000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0055482790, 0.0074390860, 0.0130668200, 0.0296811600, 0.0787053800, 0.2233695000, 0.6502321000", \
                            "0.0078434610, 0.0091556950, 0.0137563900, 0.0296982900, 0.0787155600, 0.2233722000, 0.6502333000", \
                            "0.0129430900, 0.0150809700, 0.0200658100, 0.0326484000, 0.0787285300, 0.2233927000, 0.6502397000", \
                            "0.0219128800, 0.0251693200, 0.0327059000, 0.0482002700, 0.0853366300, 0.2234580000, 0.6502502000", \
                            "0.0386670100, 0.0434136400, 0.0545832100, 0.0777661300, 0.1213960000, 0.2342753000, 0.6503246000", \
                            "0.0716406100, 0.0784680800, 0.0947396900, 0.1287547000, 0.1938074000, 0.3110156000, 0.6627280000", \
                            "0.1401566000, 0.1492600000, 0.1723416000, 0.2220260000, 0.3175773000, 0.4928559000, 0.8123321000");
                }
            }
        }
    }

    cell ("pa15t__maj3_1") {
        area               : 32.8440000000;
        cell_footprint     : "pa15t__maj3";
        cell_leakage_power : 2.0339820000;
        pg_pin ("VGND") {
            pg_type      : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type      : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type      : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type      : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        leakage_power () {
            when  : "!A&!B&!C";
            value : 0.5145724800;
        }
        leakage_power () {
            when  : "!A&!B&C";
            value : 0.5230238400;
        }
        leakage_power () {
            when  : "!A&B&!C";
            value : 0.5155291800;
        }
        leakage_power () {
            when  : "!A&B&C";
            value : 1.4602177800;
        }
        leakage_power () {
            when  : "A&!B&!C";
            value : 0.5205168000;
        }
        leakage_power () {
            when  : "A&!B&C";
            value : 2.0339820000;
        }
        leakage_power () {
            when  : "A&B&!C";
            value : 0.8393815800;
        }
        leakage_power () {
            when  : "A&B&C";
            value : 0.0555264540;
        }
        pin ("A") {
            direction          : "input";
            capacitance        : 0.0099472222;
            rise_capacitance   : 0.0099472222;
            fall_capacitance   : 0.0099120000;
            max_transition     : 1.5000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    values ("-0.0139581286, -0.0139586259, -0.0139589938, -0.0139583516, -0.0139576435, -0.0139565573, -0.0139541398");
                }
                fall_power ("power_7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    values ("0.0181314888, 0.0181154575, 0.0180826716, 0.0180984518, 0.0180943539, 0.0180913361, 0.0180888036");
                }
            }
        }
        pin ("B") {
            direction          : "input";
            capacitance        : 0.0096303333;
            rise_capacitance   : 0.0096303333;
            fall_capacitance   : 0.0095820000;
            max_transition     : 1.5000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    values ("-0.0168238561, -0.0168225713, -0.0168254771, -0.0168264906, -0.0168267178, -0.0168268181, -0.0168268271");
                }
                fall_power ("power_7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    values ("0.0170862648, 0.0170373116, 0.0169835378, 0.0169849723, 0.0169706151, 0.0169594628, 0.0169494998");
                }
            }
        }
        pin ("C") {
            direction          : "input";
            capacitance        : 0.0051283944;
            rise_capacitance   : 0.0051283944;
            fall_capacitance   : 0.0051283722;
            max_transition     : 1.5000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    values ("-0.0029096289, -0.0029136182, -0.0029103682, -0.0029081422, -0.0029070744, -0.0029046209, -0.0029013593");
                }
                fall_power ("power_7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    values ("0.0093543648, 0.0093532195, 0.0093435995, 0.0093551495, 0.0093558213, 0.0093566007, 0.0093581704");
                }
            }
        }
        pin ("X") {
            direction          : "output";
            function           : "(A&B)|(B&C)|(C&A)";
            max_capacitance    : 0.1650000000;
            max_transition     : 1.3639380000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0116738458, 0.0117514105, 0.0119283644, 0.0122357699, 0.0125625943, 0.0128413571, 0.0131189882", \
                            "0.0113722051, 0.0114493917, 0.0116248696, 0.0119288552, 0.0122556795, 0.0125173424, 0.0127625735", \
                            "0.0108254931, 0.0109050918, 0.0110740357, 0.0113333812, 0.0116618256, 0.0119251084, 0.0121469395", \
                            "0.0100322629, 0.0100866795, 0.0102112174, 0.0104703829, 0.0107741673, 0.0110862301, 0.0113296612", \
                            "0.0094841264, 0.0095058190, 0.0095729369, 0.0097494824, 0.0100818868, 0.0103750496, 0.0106688808", \
                            "0.0106586244, 0.0106458650, 0.0106462209, 0.0107183664, 0.0109262108, 0.0113754337, 0.0107584648", \
                            "0.0170348675, 0.0169820941, 0.0169020620, 0.0168386675, 0.0169005319, 0.0171560748, 0.0177919059");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0500057719, 0.0500786412, 0.0502162606, 0.0505776687, 0.0509194715, 0.0511496670, 0.0513603772", \
                            "0.0493658441, 0.0494385334, 0.0496182728, 0.0499346808, 0.0502574037, 0.0505100992, 0.0507184694", \
                            "0.0485109600, 0.0485813093, 0.0487543887, 0.0490052767, 0.0493873996, 0.0496415351, 0.0498549453", \
                            "0.0479501122, 0.0480224415, 0.0481775209, 0.0484222890, 0.0487226919, 0.0490587274, 0.0492849175", \
                            "0.0485889516, 0.0486193409, 0.0487218603, 0.0489524084, 0.0493012313, 0.0496194468, 0.0499057569", \
                            "0.0519388665, 0.0519130959, 0.0519346153, 0.0520829033, 0.0523703462, 0.0527560617, 0.0531075319", \
                            "0.0615323169, 0.0614134862, 0.0613043256, 0.0613152737, 0.0615134366, 0.0618662121, 0.0622279422");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0082873436, 0.0083651062, 0.0085393241, 0.0088292696, 0.0091254940, 0.0093709568, 0.0096053879", \
                            "0.0078459868, 0.0079231194, 0.0080968693, 0.0083844748, 0.0086814192, 0.0089173420, 0.0091283731", \
                            "0.0073265087, 0.0074073493, 0.0075634952, 0.0078458807, 0.0081480451, 0.0083917079, 0.0086009390", \
                            "0.0067836941, 0.0068437447, 0.0069753566, 0.0072242621, 0.0075221065, 0.0078030294, 0.0080320605", \
                            "0.0064996890, 0.0065331536, 0.0066234915, 0.0068219610, 0.0071763254, 0.0076462482, 0.0079094793", \
                            "0.0074726934, 0.0074723541, 0.0074974780, 0.0076058035, 0.0078570278, 0.0082992307, 0.0077884618", \
                            "0.0128848170, 0.0128445176, 0.0127894155, 0.0127697611, 0.0128820254, 0.0131348683, 0.0136302994");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0514167966, 0.0514896660, 0.0516253054, 0.0519809534, 0.0523279763, 0.0525875118, 0.0528426820", \
                            "0.0510425551, 0.0511159644, 0.0512942638, 0.0516041919, 0.0519310548, 0.0522118302, 0.0524643004", \
                            "0.0506423654, 0.0507146947, 0.0508890341, 0.0511336221, 0.0515207850, 0.0517999405, 0.0520536707", \
                            "0.0503096108, 0.0503850001, 0.0505472795, 0.0508127475, 0.0511232304, 0.0514752859, 0.0517376561", \
                            "0.0502621866, 0.0503046359, 0.0504283953, 0.0506852234, 0.0510470063, 0.0513859218, 0.0516680919", \
                            "0.0516101377, 0.0516057870, 0.0516580864, 0.0518391345, 0.0521375574, 0.0525110329, 0.0528814030", \
                            "0.0579125141, 0.0578329235, 0.0577752428, 0.0578274109, 0.0580428538, 0.0583756493, 0.0587535794");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0151622309, 0.0152416312, 0.0154192634, 0.0157078773, 0.0159885004, 0.0162012648, 0.0163843261", \
                            "0.0150886614, 0.0151674497, 0.0153434619, 0.0156302758, 0.0159164789, 0.0161310434, 0.0163105046", \
                            "0.0148374219, 0.0149121601, 0.0150712523, 0.0153328663, 0.0156291494, 0.0158609938, 0.0160476551", \
                            "0.0143956058, 0.0144447660, 0.0145653382, 0.0147905921, 0.0151351152, 0.0154180797, 0.0156371409", \
                            "0.0142944706, 0.0143129228, 0.0143739150, 0.0145304090, 0.0148104920, 0.0152342165, 0.0154928778", \
                            "0.0161056900, 0.0160908962, 0.0160856484, 0.0161445824, 0.0163411454, 0.0168248099, 0.0161996712", \
                            "0.0242540077, 0.0241992179, 0.0241156701, 0.0240399641, 0.0240763272, 0.0242574116, 0.0244728729");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0360523580, 0.0361286474, 0.0362885872, 0.0366001363, 0.0368825419, 0.0370706244, 0.0372271730", \
                            "0.0356723502, 0.0357479197, 0.0359303594, 0.0362181485, 0.0364924541, 0.0366920566, 0.0368464452", \
                            "0.0351679261, 0.0352418756, 0.0354144154, 0.0356692645, 0.0359712900, 0.0361732325, 0.0363317611", \
                            "0.0349481785, 0.0350154680, 0.0351617278, 0.0354073969, 0.0356759424, 0.0359308049, 0.0361010335", \
                            "0.0358064383, 0.0358350278, 0.0359316075, 0.0361493766, 0.0364641822, 0.0367444247, 0.0369726133", \
                            "0.0392504940, 0.0392214835, 0.0392368832, 0.0393700523, 0.0396367979, 0.0399543004, 0.0402818490", \
                            "0.0488027261, 0.0486757956, 0.0485540354, 0.0485516645, 0.0487213900, 0.0490196325, 0.0492647411");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0743168600, 0.0801960600, 0.0939721500, 0.1267881000, 0.2094164000, 0.4241246000, 0.9870518000", \
                            "0.0785440900, 0.0844224900, 0.0981946100, 0.1310114000, 0.2136556000, 0.4283585000, 0.9912675000", \
                            "0.0885625700, 0.0944370700, 0.1081893000, 0.1409639000, 0.2236061000, 0.4383512000, 1.0012620000", \
                            "0.1118097000, 0.1176449000, 0.1312891000, 0.1639045000, 0.2465774000, 0.4614347000, 1.0244340000", \
                            "0.1462383000, 0.1524577000, 0.1665850000, 0.1996101000, 0.2827817000, 0.4980514000, 1.0611330000", \
                            "0.1863500000, 0.1938229000, 0.2094499000, 0.2431566000, 0.3260261000, 0.5421483000, 1.1065440000", \
                            "0.2217935000, 0.2316205000, 0.2515232000, 0.2889943000, 0.3724552000, 0.5882958000, 1.1553710000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.1284823000, 0.1346051000, 0.1477678000, 0.1743374000, 0.2292976000, 0.3572793000, 0.6863294000", \
                            "0.1306045000, 0.1367231000, 0.1498829000, 0.1764537000, 0.2314206000, 0.3594017000, 0.6884565000", \
                            "0.1379358000, 0.1440433000, 0.1571829000, 0.1837392000, 0.2387065000, 0.3666922000, 0.6957283000", \
                            "0.1599725000, 0.1660601000, 0.1791511000, 0.2056612000, 0.2606949000, 0.3887099000, 0.7177844000", \
                            "0.2127163000, 0.2190945000, 0.2327332000, 0.2600113000, 0.3156027000, 0.4439347000, 0.7730197000", \
                            "0.2923534000, 0.3000081000, 0.3157209000, 0.3455610000, 0.4041919000, 0.5360142000, 0.8668093000", \
                            "0.4087778000, 0.4183131000, 0.4378644000, 0.4736125000, 0.5375165000, 0.6712218000, 1.0048740000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0242271700, 0.0305214500, 0.0466559900, 0.0900229500, 0.2091545000, 0.5265041000, 1.3613010000", \
                            "0.0242485900, 0.0305336900, 0.0466617500, 0.0900218900, 0.2091531000, 0.5264984000, 1.3612890000", \
                            "0.0241477100, 0.0304810300, 0.0466679800, 0.0900649000, 0.2091589000, 0.5264974000, 1.3612810000", \
                            "0.0252627700, 0.0317228500, 0.0477926000, 0.0905688100, 0.2092119000, 0.5265227000, 1.3612850000", \
                            "0.0273787700, 0.0340165300, 0.0505620500, 0.0935787000, 0.2108198000, 0.5266928000, 1.3612890000", \
                            "0.0349952700, 0.0413014700, 0.0568687400, 0.0979748100, 0.2131556000, 0.5284690000, 1.3619180000", \
                            "0.0490565900, 0.0572044400, 0.0739533100, 0.1121654000, 0.2208232000, 0.5313525000, 1.3639380000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0229416400, 0.0282490300, 0.0403962500, 0.0668436900, 0.1266874000, 0.2812615000, 0.7059957000", \
                            "0.0229620100, 0.0282503400, 0.0404101000, 0.0668473900, 0.1266877000, 0.2812612000, 0.7059960000", \
                            "0.0228906500, 0.0282285700, 0.0404082000, 0.0668885300, 0.1266924000, 0.2812638000, 0.7060003000", \
                            "0.0227736500, 0.0280415700, 0.0401384000, 0.0666903900, 0.1267165000, 0.2812330000, 0.7060250000", \
                            "0.0248906000, 0.0296411900, 0.0420069300, 0.0699008500, 0.1300710000, 0.2828875000, 0.7062836000", \
                            "0.0324871100, 0.0369377400, 0.0467532300, 0.0732512300, 0.1362496000, 0.2926599000, 0.7105220000", \
                            "0.0439114300, 0.0491285200, 0.0601807100, 0.0857614100, 0.1460676000, 0.3004116000, 0.7198823000");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0761600700, 0.0820439800, 0.0958157800, 0.1285383000, 0.2109931000, 0.4255823000, 0.9884327000", \
                            "0.0807437900, 0.0866280600, 0.1003968000, 0.1331204000, 0.2155847000, 0.4301723000, 0.9930153000", \
                            "0.0903055800, 0.0961897600, 0.1099588000, 0.1426608000, 0.2251297000, 0.4397389000, 1.0025840000", \
                            "0.1100800000, 0.1159729000, 0.1296929000, 0.1623384000, 0.2448629000, 0.4595466000, 1.0224420000", \
                            "0.1424871000, 0.1488825000, 0.1633021000, 0.1964363000, 0.2792116000, 0.4942806000, 1.0572180000", \
                            "0.1820013000, 0.1897626000, 0.2061529000, 0.2407613000, 0.3236949000, 0.5392211000, 1.1028010000", \
                            "0.2145259000, 0.2247541000, 0.2458263000, 0.2856347000, 0.3703839000, 0.5859738000, 1.1518520000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.1322890000, 0.1384123000, 0.1515768000, 0.1781613000, 0.2332014000, 0.3613516000, 0.6906340000", \
                            "0.1365048000, 0.1426283000, 0.1557927000, 0.1823793000, 0.2374259000, 0.3655746000, 0.6948633000", \
                            "0.1464944000, 0.1526173000, 0.1657675000, 0.1923638000, 0.2474345000, 0.3756213000, 0.7049273000", \
                            "0.1681672000, 0.1742690000, 0.1874030000, 0.2139979000, 0.2691600000, 0.3973965000, 0.7267826000", \
                            "0.2128097000, 0.2192329000, 0.2329218000, 0.2602246000, 0.3159249000, 0.4444744000, 0.7738691000", \
                            "0.2851832000, 0.2925289000, 0.3080608000, 0.3383296000, 0.3976347000, 0.5288280000, 0.8595623000", \
                            "0.4018102000, 0.4107638000, 0.4294943000, 0.4649732000, 0.5305406000, 0.6658178000, 0.9976151000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0227842400, 0.0289453000, 0.0451744300, 0.0893629100, 0.2091517000, 0.5264974000, 1.3612860000", \
                            "0.0228305800, 0.0289686200, 0.0451860300, 0.0893617400, 0.2091499000, 0.5264949000, 1.3612800000", \
                            "0.0228079500, 0.0289628500, 0.0452168500, 0.0893694600, 0.2091592000, 0.5264965000, 1.3612790000", \
                            "0.0232597700, 0.0293708200, 0.0453983700, 0.0894630100, 0.2091689000, 0.5264998000, 1.3612920000", \
                            "0.0262404900, 0.0321914700, 0.0477327500, 0.0906610100, 0.2096455000, 0.5267082000, 1.3613500000", \
                            "0.0333929500, 0.0393772600, 0.0538982600, 0.0939752200, 0.2104768000, 0.5274590000, 1.3617550000", \
                            "0.0453070200, 0.0527336800, 0.0682004800, 0.1047807000, 0.2141732000, 0.5283654000, 1.3630720000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0226520000, 0.0270791800, 0.0372359800, 0.0606092000, 0.1187050000, 0.2766426000, 0.7059951000", \
                            "0.0226701600, 0.0271138400, 0.0372650200, 0.0606278900, 0.1187184000, 0.2766426000, 0.7059954000", \
                            "0.0226776300, 0.0271431100, 0.0373389000, 0.0607368200, 0.1187350000, 0.2766579000, 0.7059996000", \
                            "0.0227044000, 0.0271455000, 0.0373809900, 0.0608557900, 0.1189632000, 0.2767251000, 0.7060283000", \
                            "0.0245630700, 0.0290772000, 0.0393143600, 0.0623865600, 0.1199475000, 0.2773456000, 0.7061948000", \
                            "0.0299703900, 0.0348974400, 0.0458569200, 0.0697345600, 0.1265507000, 0.2810725000, 0.7076464000", \
                            "0.0395308000, 0.0452053000, 0.0575323800, 0.0827774400, 0.1387675000, 0.2874723000, 0.7105582000");
                }
            }
            timing () {
                related_pin  : "C";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0681382000, 0.0740240300, 0.0878018200, 0.1205332000, 0.2029892000, 0.4175812000, 0.9804353000", \
                            "0.0726054100, 0.0784906300, 0.0922624100, 0.1249899000, 0.2074588000, 0.4220516000, 0.9848989000", \
                            "0.0829573100, 0.0888298600, 0.1025644000, 0.1352264000, 0.2177183000, 0.4323572000, 0.9952214000", \
                            "0.1058419000, 0.1117259000, 0.1253999000, 0.1579462000, 0.2404262000, 0.4551925000, 1.0181450000", \
                            "0.1383845000, 0.1446374000, 0.1587990000, 0.1917600000, 0.2748033000, 0.4896924000, 1.0526790000", \
                            "0.1758536000, 0.1834586000, 0.1992917000, 0.2331344000, 0.3159497000, 0.5320741000, 1.0965380000", \
                            "0.2066295000, 0.2168010000, 0.2374752000, 0.2761107000, 0.3605156000, 0.5769341000, 1.1436110000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.1124980000, 0.1185738000, 0.1316518000, 0.1580963000, 0.2129359000, 0.3407102000, 0.6703600000", \
                            "0.1155070000, 0.1215808000, 0.1346572000, 0.1611053000, 0.2159524000, 0.3437264000, 0.6730419000", \
                            "0.1239802000, 0.1300392000, 0.1430907000, 0.1695278000, 0.2243860000, 0.3521663000, 0.6816122000", \
                            "0.1471121000, 0.1531412000, 0.1661523000, 0.1925740000, 0.2475302000, 0.3758320000, 0.7056193000", \
                            "0.1981808000, 0.2045605000, 0.2181818000, 0.2456322000, 0.3014092000, 0.4296195000, 0.7583936000", \
                            "0.2725714000, 0.2803352000, 0.2962680000, 0.3263308000, 0.3850709000, 0.5165476000, 0.8470264000", \
                            "0.3811236000, 0.3908093000, 0.4107056000, 0.4471065000, 0.5115897000, 0.6453214000, 0.9807154000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0256754900, 0.0317194000, 0.0473925400, 0.0903170300, 0.2089864000, 0.5263896000, 1.3612060000", \
                            "0.0257203900, 0.0317512100, 0.0474246600, 0.0903220800, 0.2089880000, 0.5263901000, 1.3612060000", \
                            "0.0257889900, 0.0318493000, 0.0475444200, 0.0903888300, 0.2089821000, 0.5263919000, 1.3612070000", \
                            "0.0279768700, 0.0337770600, 0.0488499800, 0.0909686600, 0.2090122000, 0.5263861000, 1.3612080000", \
                            "0.0348870400, 0.0402068700, 0.0537153300, 0.0939042900, 0.2102156000, 0.5265001000, 1.3612560000", \
                            "0.0476039300, 0.0535965600, 0.0657908300, 0.1007608000, 0.2124371000, 0.5277826000, 1.3615970000", \
                            "0.0671195600, 0.0752106800, 0.0899358600, 0.1213674000, 0.2213889000, 0.5298428000, 1.3635130000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0241685600, 0.0297332000, 0.0423053600, 0.0688503100, 0.1280282000, 0.2817657000, 0.7060336000", \
                            "0.0241933000, 0.0297531700, 0.0423142500, 0.0688710300, 0.1280409000, 0.2817700000, 0.7060344000", \
                            "0.0242092600, 0.0297766300, 0.0423825400, 0.0689831400, 0.1281124000, 0.2817886000, 0.7060400000", \
                            "0.0243667300, 0.0299955700, 0.0426458500, 0.0691892600, 0.1284370000, 0.2818905000, 0.7060722000", \
                            "0.0292355500, 0.0348943500, 0.0475953400, 0.0740037000, 0.1317154000, 0.2831134000, 0.7063152000", \
                            "0.0386570000, 0.0452943000, 0.0594390800, 0.0861047100, 0.1422675000, 0.2913550000, 0.7084882000", \
                            "0.0517227000, 0.0598729600, 0.0772698400, 0.1081269000, 0.1627337000, 0.3026543000, 0.7151437000");
                }
            }
        }
    }

    cell ("pa15t__tap_1") {
        area               : 11.7300000000;
        cell_footprint     : "pa15t__tap";
        cell_leakage_power : 0.0000000000;
        dont_touch         : true;
        dont_use           : true;
        pg_pin ("VGND") {
            pg_type      : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type      : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type      : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type      : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        leakage_power () {
            value : 0.0000000000;
        }
    }

    cell ("pa15t__tie_1") {
        area               : 7.0380000000;
        cell_footprint     : "pa15t__tie";
        cell_leakage_power : 0.0000000625;
        pg_pin ("VGND") {
            pg_type      : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type      : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type      : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type      : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        leakage_power () {
            value : 0.0000000625;
        }
        pin ("HI") {
            direction          : "output";
            function           : "1";
            max_capacitance    : 0.1650000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("LO") {
            direction          : "output";
            function           : "0";
            max_capacitance    : 0.1650000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
