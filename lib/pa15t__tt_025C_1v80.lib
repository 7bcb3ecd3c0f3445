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
                    values ("0.0133989080, 0.0136417838, 0.0141165518, 0.0146202990, 0.0148951694, 0.0150162961, 0.0150801792", \
                            "0.0131146569, 0.0132493512, 0.0135995185, 0.0141941701, 0.0146738047, 0.0149244868, 0.0150207692", \
                            "0.0132022103, 0.0132407424, 0.0133683692, 0.0137730798, 0.0143283042, 0.0147442578, 0.0149433536", \
                            "0.0138467676, 0.0137934832, 0.0137085768, 0.0137111943, 0.0140396929, 0.0145390829, 0.0148194064", \
                            "0.0158402848, 0.0156596165, 0.0153155072, 0.0148200161, 0.0144172831, 0.0141836187, 0.0145290767", \
                            "0.0211832882, 0.0207817656, 0.0199768472, 0.0187140598, 0.0171317715, 0.0156478324, 0.0148442779", \
                            "0.0345354022, 0.0338213301, 0.0322469413, 0.0295881402, 0.0259825852, 0.0216936299, 0.0178103179");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("-0.0039015979, -0.0036749949, -0.0033128811, -0.0029942601, -0.0028446952, -0.0027871009, -0.0027680569", \
                            "-0.0044127340, -0.0041844988, -0.0037487260, -0.0032715784, -0.0029507602, -0.0028272153, -0.0027809560", \
                            "-0.0047916644, -0.0046480370, -0.0042613450, -0.0036094455, -0.0031728006, -0.0029253958, -0.0028205208", \
                            "-0.0046444555, -0.0046483014, -0.0045278222, -0.0040696786, -0.0033365808, -0.0029713729, -0.0028732547", \
                            "-0.0031074797, -0.0033910356, -0.0038218104, -0.0040295353, -0.0036944626, -0.0031525841, -0.0027923305", \
                            "0.0019457492, 0.0012906837, -0.0000575942, -0.0018931577, -0.0030040764, -0.0031294880, -0.0029206793", \
                            "0.0151603194, 0.0140980564, 0.0116262202, 0.0071263328, 0.0018862616, -0.0011073659, -0.0022119555");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0152882500, 0.0183713800, 0.0270457700, 0.0512430000, 0.1206825000, 0.3242880000, 0.9245112000", \
                            "0.0203412600, 0.0232019700, 0.0315796500, 0.0558051000, 0.1255080000, 0.3292989000, 0.9296017000", \
                            "0.0283864600, 0.0329477900, 0.0433597900, 0.0671812000, 0.1368884000, 0.3409087000, 0.9413515000", \
                            "0.0388865400, 0.0459991500, 0.0622882400, 0.0944687300, 0.1640118000, 0.3679261000, 0.9685041000", \
                            "0.0534810000, 0.0637188500, 0.0881935300, 0.1383562000, 0.2284488000, 0.4312168000, 1.0314140000", \
                            "0.0766730500, 0.0906188500, 0.1247270000, 0.1988195000, 0.3390536000, 0.5804124000, 1.1778810000", \
                            "0.1169932000, 0.1355343000, 0.1817151000, 0.2845922000, 0.4927157000, 0.8671326000, 1.5210090000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0115676100, 0.0133643700, 0.0183631300, 0.0323366900, 0.0727411900, 0.1915169000, 0.5418118000", \
                            "0.0155589300, 0.0177964000, 0.0229848400, 0.0370778800, 0.0776066000, 0.1964427000, 0.5467607000", \
                            "0.0205376700, 0.0240670600, 0.0321641500, 0.0483005400, 0.0889056900, 0.2078205000, 0.5581748000", \
                            "0.0258289100, 0.0312885200, 0.0439310300, 0.0691752900, 0.1153134000, 0.2341635000, 0.5845218000", \
                            "0.0296857000, 0.0379530400, 0.0571795600, 0.0962286300, 0.1671655000, 0.2954152000, 0.6454336000", \
                            "0.0270235600, 0.0393155100, 0.0681149400, 0.1271759000, 0.2366316000, 0.4261440000, 0.7867545000", \
                            "0.0056129550, 0.0231710900, 0.0652686800, 0.1532954000, 0.3189440000, 0.6118685000, 1.1086570000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0108391200, 0.0148306400, 0.0265928000, 0.0612784300, 0.1635981000, 0.4654923000, 1.3562820000", \
                            "0.0122741500, 0.0155555800, 0.0266045900, 0.0612841200, 0.1636010000, 0.4654923000, 1.3562830000", \
                            "0.0200943900, 0.0234245600, 0.0312207700, 0.0617189500, 0.1636122000, 0.4654982000, 1.3562840000", \
                            "0.0318822000, 0.0370447700, 0.0486547200, 0.0734421600, 0.1642669000, 0.4655087000, 1.3562840000", \
                            "0.0509384900, 0.0589821500, 0.0775244500, 0.1133250000, 0.1878843000, 0.4657319000, 1.3563610000", \
                            "0.0853553500, 0.0961945000, 0.1232977000, 0.1804277000, 0.2802510000, 0.5064409000, 1.3566570000", \
                            "0.1569650000, 0.1699690000, 0.2047913000, 0.2866062000, 0.4462058000, 0.7115700000, 1.4142940000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0054947150, 0.0075672890, 0.0136331600, 0.0315602400, 0.0844775000, 0.2406339000, 0.7014034000", \
                            "0.0077115850, 0.0091152860, 0.0141700600, 0.0315842400, 0.0844879600, 0.2406371000, 0.7014041000", \
                            "0.0127165300, 0.0150208600, 0.0204004800, 0.0341149800, 0.0845241800, 0.2406553000, 0.7014073000", \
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
}
