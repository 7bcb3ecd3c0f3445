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
            capacitance        : 0.0049854444;
            rise_capacitance   : 0.0049854444;
            fall_capacitance   : 0.0049845222;
            max_transition     : 1.5000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!A";
            max_capacitance    : 0.3300000000;
            max_transition     : 1.4146880000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0137082320, 0.0139162888, 0.0143419769, 0.0148060431, 0.0151120755, 0.0152593302, 0.0153071433", \
                            "0.0134217689, 0.0135503377, 0.0138613658, 0.0143994120, 0.0148753644, 0.0151639191, 0.0152693322", \
                            "0.0135146054, 0.0135450922, 0.0136512803, 0.0139760264, 0.0145059789, 0.0149730936, 0.0151865066", \
                            "0.0141996805, 0.0141462333, 0.0140601814, 0.0140141275, 0.0142191800, 0.0146886347, 0.0150100477", \
                            "0.0163037447, 0.0161314975, 0.0157893056, 0.0152630118, 0.0147426642, 0.0145912989, 0.0148497120", \
                            "0.0219135458, 0.0215292046, 0.0207467327, 0.0194748788, 0.0177818313, 0.0161245860, 0.0151355991", \
                            "0.0359414845, 0.0352493433, 0.0337078114, 0.0310636375, 0.0273823100, 0.0228666647, 0.0185980777");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("-0.0035091696, -0.0033075872, -0.0029809384, -0.0026943288, -0.0025513887, -0.0024961491, -0.0024777530", \
                            "-0.0039867747, -0.0038126783, -0.0034032115, -0.0029427579, -0.0026574557, -0.0025354901, -0.0024903281", \
                            "-0.0043645482, -0.0042318159, -0.0038911631, -0.0033530754, -0.0028737153, -0.0026265777, -0.0025303497", \
                            "-0.0042098791, -0.0042217408, -0.0041299559, -0.0037537603, -0.0031740322, -0.0027632206, -0.0025765606", \
                            "-0.0025741389, -0.0028583225, -0.0033224317, -0.0036166821, -0.0033942719, -0.0029416104, -0.0026567603", \
                            "0.0027417402, 0.0020991045, 0.0007385990, -0.0012127926, -0.0025232229, -0.0027671433, -0.0026255552", \
                            "0.0166290809, 0.0155876732, 0.0131311440, 0.0085525876, 0.0029415218, -0.0004494538, -0.0017029000");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0158170800, 0.0188432900, 0.0274414800, 0.0515976600, 0.1210450000, 0.3246579000, 0.9248717000", \
                            "0.0208351800, 0.0236574800, 0.0319902000, 0.0561480500, 0.1258481000, 0.3296582000, 0.9299693000", \
                            "0.0293651500, 0.0337318600, 0.0438540200, 0.0675552300, 0.1372170000, 0.3412541000, 0.9417264000", \
                            "0.0407419000, 0.0475324900, 0.0633350700, 0.0950098800, 0.1643892000, 0.3682662000, 0.9688531000", \
                            "0.0570156600, 0.0667831500, 0.0904589600, 0.1396788000, 0.2290441000, 0.4316376000, 1.0317800000", \
                            "0.0837353500, 0.0970052400, 0.1298584000, 0.2022406000, 0.3408517000, 0.5811920000, 1.1783970000", \
                            "0.1317708000, 0.1494258000, 0.1937710000, 0.2937106000, 0.4983141000, 0.8698302000, 1.5222460000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0112609200, 0.0129207500, 0.0175658100, 0.0306172600, 0.0684193800, 0.1795687000, 0.5073798000", \
                            "0.0151529900, 0.0172521100, 0.0221582300, 0.0353147600, 0.0732253900, 0.1844275000, 0.5122588000", \
                            "0.0198784500, 0.0232057200, 0.0309159300, 0.0464239500, 0.0843863500, 0.1956509000, 0.5235122000", \
                            "0.0246669300, 0.0297821000, 0.0417827200, 0.0660766700, 0.1104802000, 0.2216406000, 0.5494917000", \
                            "0.0274404000, 0.0351692300, 0.0533658500, 0.0907563400, 0.1594050000, 0.2821621000, 0.6095804000", \
                            "0.0221794900, 0.0336853300, 0.0609410400, 0.1173904000, 0.2228745000, 0.4069938000, 0.7491077000", \
                            "-0.0055547880, 0.0109427400, 0.0508477200, 0.1350184000, 0.2942783000, 0.5774691000, 1.0608080000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0116943600, 0.0156873900, 0.0274434400, 0.0621267600, 0.1644456000, 0.4663391000, 1.3571280000", \
                            "0.0130311900, 0.0163473900, 0.0274670300, 0.0621366100, 0.1644499000, 0.4663403000, 1.3571300000", \
                            "0.0208155800, 0.0238585700, 0.0319168100, 0.0625253700, 0.1644471000, 0.4663471000, 1.3571300000", \
                            "0.0327053100, 0.0377433500, 0.0491851500, 0.0740455700, 0.1650757000, 0.4663453000, 1.3571350000", \
                            "0.0516752300, 0.0595204200, 0.0778093200, 0.1134936000, 0.1884848000, 0.4665905000, 1.3572080000", \
                            "0.0854271400, 0.0960011100, 0.1226804000, 0.1795451000, 0.2797771000, 0.5069057000, 1.3574950000", \
                            "0.1551957000, 0.1679206000, 0.2020228000, 0.2829713000, 0.4428400000, 0.7099655000, 1.4146880000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0055202050, 0.0074128790, 0.0130317600, 0.0296473700, 0.0786733100, 0.2233368000, 0.6501995000", \
                            "0.0078342530, 0.0091525180, 0.0137449700, 0.0296616800, 0.0786825400, 0.2233390000, 0.6502007000", \
                            "0.0129133300, 0.0150590600, 0.0200531200, 0.0326349600, 0.0786956000, 0.2233598000, 0.6502071000", \
                            "0.0218651100, 0.0251313200, 0.0326870200, 0.0481931400, 0.0853189700, 0.2234276000, 0.6502164000", \
                            "0.0385876300, 0.0433483500, 0.0545491300, 0.0777477500, 0.1213962000, 0.2342600000, 0.6502891000", \
                            "0.0715297000, 0.0783799800, 0.0946651400, 0.1287194000, 0.1937920000, 0.3110144000, 0.6627041000", \
                            "0.1400117000, 0.1491248000, 0.1722424000, 0.2219547000, 0.3175434000, 0.4928444000, 0.8123360000");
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
        cell_leakage_power : 0.0000000375;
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
            value : 0.0000000375;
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
