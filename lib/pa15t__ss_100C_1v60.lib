/* pa15t__ss_100C_1v60.lib written by pasize views from the tables in build/char/ss and the abstracts in build/lef */
library ("pa15t__ss_100C_1v60") {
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
    nom_voltage     : 1.6;
    nom_temperature : 100;
    operating_conditions ("ss_100C_1v60") {
        process     : 1.0;
        voltage     : 1.6;
        temperature : 100;
        tree_type   : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";

    /* Supplies */
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);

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
        cell_leakage_power : 5.4122528000;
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
            value : 0.0137206736;
        }
        leakage_power () {
            when  : "A";
            value : 5.4122528000;
        }
        pin ("A") {
            direction          : "input";
            capacitance        : 0.0049039750;
            rise_capacitance   : 0.0049039750;
            fall_capacitance   : 0.0048998875;
            max_transition     : 5.0000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!A";
            max_capacitance    : 0.3300000000;
            max_transition     : 2.4878700000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0113442324, 0.0115133137, 0.0117915079, 0.0120505434, 0.0121801826, 0.0122270984, 0.0122460189", \
                            "0.0109742142, 0.0110949115, 0.0113427858, 0.0117223012, 0.0120393005, 0.0121662162, 0.0122187367", \
                            "0.0109457107, 0.0109764080, 0.0110731143, 0.0113252697, 0.0117446690, 0.0120395847, 0.0121721052", \
                            "0.0115369625, 0.0114974678, 0.0114251021, 0.0113670175, 0.0114619368, 0.0117797325, 0.0120258530", \
                            "0.0139463411, 0.0137856944, 0.0134527047, 0.0129179801, 0.0123202594, 0.0118226952, 0.0118400156", \
                            "0.0218391647, 0.0214563580, 0.0206211283, 0.0191934437, 0.0171955630, 0.0149583187, 0.0128300392", \
                            "0.0456114614, 0.0449345747, 0.0433039849, 0.0401318204, 0.0353166596, 0.0290749354, 0.0221530559");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("-0.0024409973, -0.0022873454, -0.0020567389, -0.0018700001, -0.0017806444, -0.0017472638, -0.0017396856", \
                            "-0.0029618795, -0.0027920996, -0.0024695411, -0.0021007222, -0.0018790305, -0.0017880500, -0.0017575598", \
                            "-0.0033265270, -0.0032159951, -0.0029659486, -0.0025078657, -0.0020850220, -0.0018653695, -0.0017816793", \
                            "-0.0030983312, -0.0031150953, -0.0030912088, -0.0028740219, -0.0024199622, -0.0020368697, -0.0018483955", \
                            "-0.0010445862, -0.0012758111, -0.0017087581, -0.0021985793, -0.0023749676, -0.0021543711, -0.0019214169", \
                            "0.0066055510, 0.0060567549, 0.0048289614, 0.0027583243, 0.0005050176, -0.0009193651, -0.0014222013", \
                            "0.0302638477, 0.0293524276, 0.0271034661, 0.0225102369, 0.0153898326, 0.0080175652, 0.0030687434");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0205657900, 0.0244399600, 0.0353027700, 0.0658416800, 0.1542022000, 0.4138718000, 1.1796620000", \
                            "0.0274819200, 0.0311617000, 0.0418892300, 0.0726476900, 0.1613608000, 0.4212438000, 1.1871180000", \
                            "0.0426938600, 0.0486662600, 0.0624233000, 0.0930941900, 0.1818806000, 0.4420872000, 1.2081080000", \
                            "0.0624712600, 0.0732973200, 0.0984707100, 0.1480348000, 0.2414568000, 0.5013154000, 1.2674730000", \
                            "0.0857405500, 0.1033693000, 0.1460391000, 0.2347292000, 0.3928177000, 0.6709981000, 1.4356580000", \
                            "0.1106658000, 0.1373590000, 0.2032685000, 0.3475975000, 0.6258938000, 1.0984670000, 1.9158000000", \
                            "0.1259570000, 0.1645096000, 0.2622091000, 0.4820578000, 0.9289763000, 1.7572060000, 3.1344850000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0158033000, 0.0182396200, 0.0250432200, 0.0442188400, 0.0999020600, 0.2637306000, 0.7469506000", \
                            "0.0227326800, 0.0252519400, 0.0321558300, 0.0515789100, 0.1074617000, 0.2713821000, 0.7546369000", \
                            "0.0354816800, 0.0401280600, 0.0509744700, 0.0728348600, 0.1288917000, 0.2929761000, 0.7763018000", \
                            "0.0547888400, 0.0630365100, 0.0822567000, 0.1208419000, 0.1901319000, 0.3540968000, 0.8374302000", \
                            "0.0821817800, 0.0964501000, 0.1299497000, 0.1978994000, 0.3204573000, 0.5279960000, 1.0102880000", \
                            "0.1176300000, 0.1413667000, 0.1979351000, 0.3148264000, 0.5292456000, 0.8950465000, 1.5014340000", \
                            "0.1578355000, 0.1946916000, 0.2853885000, 0.4793866000, 0.8458825000, 1.4851480000, 2.5523760000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0158466800, 0.0209050000, 0.0358420400, 0.0799012600, 0.2098890000, 0.5934264000, 1.7251260000", \
                            "0.0167196300, 0.0211317600, 0.0358682400, 0.0799108800, 0.2098890000, 0.5934275000, 1.7251280000", \
                            "0.0295378700, 0.0336906200, 0.0432585500, 0.0810713300, 0.2099255000, 0.5934352000, 1.7251320000", \
                            "0.0543190300, 0.0617481700, 0.0784400100, 0.1111333000, 0.2159866000, 0.5935109000, 1.7251280000", \
                            "0.0988924000, 0.1123197000, 0.1436611000, 0.2040385000, 0.3072065000, 0.6124751000, 1.7253530000", \
                            "0.1895164000, 0.2099413000, 0.2608572000, 0.3700273000, 0.5626551000, 0.8697567000, 1.7769130000", \
                            "0.4100618000, 0.4364951000, 0.5078917000, 0.6764252000, 1.0168450000, 1.5919920000, 2.4878700000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0086037730, 0.0114429300, 0.0198359900, 0.0446049900, 0.1177062000, 0.3334139000, 0.9699035000", \
                            "0.0101451800, 0.0123438800, 0.0199466000, 0.0446302600, 0.1177136000, 0.3334160000, 0.9699046000", \
                            "0.0192403200, 0.0221663400, 0.0290869800, 0.0477901900, 0.1178040000, 0.3334407000, 0.9699145000", \
                            "0.0377175800, 0.0426638700, 0.0542453500, 0.0779655500, 0.1312087000, 0.3335680000, 0.9699875000", \
                            "0.0774415000, 0.0859357800, 0.1056089000, 0.1452582000, 0.2184457000, 0.3752092000, 0.9706397000", \
                            "0.1666723000, 0.1809911000, 0.2146725000, 0.2824980000, 0.4058175000, 0.6235901000, 1.0846550000", \
                            "0.3843326000, 0.4049527000, 0.4586797000, 0.5748124000, 0.7872021000, 1.1533030000, 1.7856030000");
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
        area               : 7.0380000000;
        cell_footprint     : "pa15t__tie";
        cell_leakage_power : 0.0000000555;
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
            value : 0.0000000555;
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
