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

    cell ("pa15t__inv_2") {
        area               : 7.0380000000;
        cell_footprint     : "pa15t__inv";
        cell_leakage_power : 1.0152963000;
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
            value : 0.0068883030;
        }
        leakage_power () {
            when  : "A";
            value : 1.0152963000;
        }
        pin ("A") {
            direction          : "input";
            capacitance        : 0.0053509667;
            rise_capacitance   : 0.0053509667;
            fall_capacitance   : 0.0053499889;
            max_transition     : 1.5000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!A";
            max_capacitance    : 0.3300000000;
            max_transition     : 1.4142940000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0133991529, 0.0136417876, 0.0141166154, 0.0146202806, 0.0148953504, 0.0150163173, 0.0150803072", \
                            "0.0131188458, 0.0132679165, 0.0136212442, 0.0141992495, 0.0146737593, 0.0149461061, 0.0150208960", \
                            "0.0132019621, 0.0132423308, 0.0133742586, 0.0137506639, 0.0143115737, 0.0147444805, 0.0149434704", \
                            "0.0138459431, 0.0137939718, 0.0137140395, 0.0137158648, 0.0139650146, 0.0144870215, 0.0148210114", \
                            "0.0158403509, 0.0156606156, 0.0153178834, 0.0148185887, 0.0143794184, 0.0143068853, 0.0146282752", \
                            "0.0211841831, 0.0207825618, 0.0199804696, 0.0187132948, 0.0170998046, 0.0156205715, 0.0147827614", \
                            "0.0345356797, 0.0338221184, 0.0322469261, 0.0295854714, 0.0259599412, 0.0216660481, 0.0177808380");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("-0.0039026675, -0.0036747331, -0.0033087363, -0.0029958827, -0.0028446446, -0.0027870830, -0.0027680389", \
                            "-0.0044058326, -0.0041983822, -0.0037556154, -0.0032608358, -0.0029550497, -0.0028274861, -0.0027809560", \
                            "-0.0047775942, -0.0046336659, -0.0042602711, -0.0036947694, -0.0031823793, -0.0029228397, -0.0028226517", \
                            "-0.0046433013, -0.0046468289, -0.0045385201, -0.0041262525, -0.0035046744, -0.0030694908, -0.0028722467", \
                            "-0.0031057874, -0.0033885491, -0.0038271163, -0.0040577187, -0.0037776365, -0.0032757629, -0.0029647049", \
                            "0.0019467147, 0.0012919615, -0.0000615101, -0.0019089225, -0.0030472764, -0.0031852488, -0.0029751167", \
                            "0.0151610693, 0.0140990337, 0.0116237125, 0.0071159141, 0.0018614642, -0.0011375794, -0.0021974481");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0152881000, 0.0183714400, 0.0270458300, 0.0512430600, 0.1206810000, 0.3242865000, 0.9245191000", \
                            "0.0203411100, 0.0232020600, 0.0315797400, 0.0558051900, 0.1255086000, 0.3292971000, 0.9296211000", \
                            "0.0283864700, 0.0329478100, 0.0433596000, 0.0671824000, 0.1368872000, 0.3409099000, 0.9413386000", \
                            "0.0388865400, 0.0459991500, 0.0622882400, 0.0944678400, 0.1640109000, 0.3679275000, 0.9685220000", \
                            "0.0534808700, 0.0637190700, 0.0881936800, 0.1383564000, 0.2284493000, 0.4312148000, 1.0314330000", \
                            "0.0766730500, 0.0906188500, 0.1247270000, 0.1988195000, 0.3390536000, 0.5804124000, 1.1778880000", \
                            "0.1169932000, 0.1355343000, 0.1817151000, 0.2845922000, 0.4927157000, 0.8671326000, 1.5210090000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0115676100, 0.0133643700, 0.0183631300, 0.0323366900, 0.0727411900, 0.1915169000, 0.5418118000", \
                            "0.0155589300, 0.0177964000, 0.0229848400, 0.0370778800, 0.0776066000, 0.1964427000, 0.5467607000", \
                            "0.0205376800, 0.0240670700, 0.0321641700, 0.0483005600, 0.0889057100, 0.2078206000, 0.5581748000", \
                            "0.0258289100, 0.0312885200, 0.0439310300, 0.0691752900, 0.1153134000, 0.2341635000, 0.5845218000", \
                            "0.0296857000, 0.0379530400, 0.0571795600, 0.0962286300, 0.1671655000, 0.2954152000, 0.6454336000", \
                            "0.0270235600, 0.0393155100, 0.0681149400, 0.1271759000, 0.2366316000, 0.4261440000, 0.7867545000", \
                            "0.0056129550, 0.0231710900, 0.0652686800, 0.1532954000, 0.3189440000, 0.6118685000, 1.1086570000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0108391100, 0.0148306400, 0.0265928000, 0.0612784300, 0.1635982000, 0.4654923000, 1.3562820000", \
                            "0.0122740800, 0.0155556300, 0.0266045900, 0.0612841200, 0.1636010000, 0.4654923000, 1.3562830000", \
                            "0.0200943900, 0.0234245800, 0.0312206400, 0.0617190800, 0.1636122000, 0.4654982000, 1.3562830000", \
                            "0.0318822000, 0.0370447700, 0.0486547200, 0.0734416100, 0.1642669000, 0.4655088000, 1.3562840000", \
                            "0.0509383100, 0.0589824000, 0.0775246000, 0.1133253000, 0.1878846000, 0.4657319000, 1.3563610000", \
                            "0.0853553500, 0.0961945000, 0.1232977000, 0.1804277000, 0.2802510000, 0.5064409000, 1.3566570000", \
                            "0.1569650000, 0.1699690000, 0.2047913000, 0.2866062000, 0.4462058000, 0.7115700000, 1.4142940000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0054947150, 0.0075672890, 0.0136331600, 0.0315602400, 0.0844775000, 0.2406339000, 0.7014034000", \
                            "0.0077115850, 0.0091152860, 0.0141700600, 0.0315842400, 0.0844879600, 0.2406371000, 0.7014041000", \
                            "0.0127165400, 0.0150208700, 0.0204005000, 0.0341149900, 0.0845241900, 0.2406553000, 0.7014073000", \
                            "0.0216852900, 0.0251904900, 0.0331702700, 0.0493918200, 0.0901417800, 0.2406726000, 0.7014422000", \
                            "0.0384385000, 0.0435803100, 0.0554798400, 0.0797373900, 0.1250713000, 0.2492156000, 0.7015514000", \
                            "0.0716031500, 0.0789788900, 0.0963087200, 0.1320468000, 0.1996266000, 0.3216301000, 0.7103388000", \
                            "0.1410916000, 0.1507716000, 0.1752455000, 0.2274453000, 0.3271533000, 0.5084088000, 0.8488115000");
                }
            }
        }
    }

    cell ("pa15t__tap_1") {
        area               : 2.3460000000;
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
        area               : 11.7300000000;
        cell_footprint     : "pa15t__tie";
        cell_leakage_power : 0.0000000000;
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
