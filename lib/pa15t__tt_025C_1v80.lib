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
            capacitance        : 0.0050335056;
            rise_capacitance   : 0.0050335056;
            fall_capacitance   : 0.0050321722;
            max_transition     : 1.5000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!A";
            max_capacitance    : 0.3300000000;
            max_transition     : 1.4145110000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0137903660, 0.0139963888, 0.0144562769, 0.0149336631, 0.0152468955, 0.0153979302, 0.0154259433", \
                            "0.0135180689, 0.0136496978, 0.0139681058, 0.0145189320, 0.0149995644, 0.0152773191, 0.0154079322", \
                            "0.0136146674, 0.0136462522, 0.0137540603, 0.0140869064, 0.0146290989, 0.0150828936, 0.0153233066", \
                            "0.0143032885, 0.0142497333, 0.0141633214, 0.0141206875, 0.0143334800, 0.0147930347, 0.0151666478", \
                            "0.0164128787, 0.0162387775, 0.0158947856, 0.0153728118, 0.0148510242, 0.0146848989, 0.0149775120", \
                            "0.0220334258, 0.0216444046, 0.0208552727, 0.0195814388, 0.0178878513, 0.0162217860, 0.0152327991", \
                            "0.0360745045, 0.0353769633, 0.0338267914, 0.0311732575, 0.0274888700, 0.0229800647, 0.0187114777");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("-0.0037443379, -0.0035356276, -0.0031975128, -0.0029025152, -0.0027564610, -0.0027003754, -0.0026815834", \
                            "-0.0042296110, -0.0040470727, -0.0036272199, -0.0031557683, -0.0028644541, -0.0027401485, -0.0026943565", \
                            "-0.0046048286, -0.0044695402, -0.0041196714, -0.0035730698, -0.0030841157, -0.0028327121, -0.0027349720", \
                            "-0.0044457675, -0.0044577911, -0.0043641523, -0.0039810447, -0.0033898506, -0.0029718210, -0.0027820109", \
                            "-0.0027989212, -0.0030860209, -0.0035545581, -0.0038485925, -0.0036185503, -0.0031551067, -0.0028642987", \
                            "0.0025333378, 0.0018851402, 0.0005159136, -0.0014436356, -0.0027535672, -0.0029879837, -0.0028372876", \
                            "0.0164384085, 0.0153907369, 0.0129229757, 0.0083308293, 0.0027107274, -0.0006778830, -0.0019213409");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0157407500, 0.0187764700, 0.0273966600, 0.0515764500, 0.1210368000, 0.3246570000, 0.9248937000", \
                            "0.0207689200, 0.0235959200, 0.0319363900, 0.0561153400, 0.1258331000, 0.3296546000, 0.9299669000", \
                            "0.0292274800, 0.0336229900, 0.0437955100, 0.0675115000, 0.1371915000, 0.3412406000, 0.9417218000", \
                            "0.0404817200, 0.0473255000, 0.0632041100, 0.0949523700, 0.1643518000, 0.3682433000, 0.9688442000", \
                            "0.0566055800, 0.0664347100, 0.0902090700, 0.1395429000, 0.2289950000, 0.4316051000, 1.0317630000", \
                            "0.0831499800, 0.0964921300, 0.1294656000, 0.2019899000, 0.3407327000, 0.5811514000, 1.1783660000", \
                            "0.1309729000, 0.1487130000, 0.1932068000, 0.2933202000, 0.4980907000, 0.8697342000, 1.5222070000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0112328400, 0.0128996500, 0.0175555700, 0.0306156600, 0.0684213900, 0.1795719000, 0.5073834000", \
                            "0.0150988300, 0.0172174300, 0.0221419900, 0.0353093400, 0.0732258400, 0.1844302000, 0.5122622000", \
                            "0.0197642400, 0.0231255600, 0.0308667800, 0.0464133700, 0.0843838800, 0.1956524000, 0.5235153000", \
                            "0.0244617300, 0.0296223200, 0.0416793200, 0.0660345100, 0.1104733000, 0.2216398000, 0.5494938000", \
                            "0.0271068600, 0.0348908200, 0.0531657200, 0.0906537300, 0.1593659000, 0.2821572000, 0.6095806000", \
                            "0.0216595600, 0.0332458500, 0.0606210800, 0.1171974000, 0.2227883000, 0.4069742000, 0.7491045000", \
                            "-0.0063129580, 0.0102829400, 0.0503493300, 0.1346976000, 0.2941044000, 0.5773968000, 1.0607860000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0115173300, 0.0155026700, 0.0272632200, 0.0619452200, 0.1642632000, 0.4661567000, 1.3569460000", \
                            "0.0128746900, 0.0161767600, 0.0272855900, 0.0619545900, 0.1642676000, 0.4661578000, 1.3569480000", \
                            "0.0206355500, 0.0237566400, 0.0317655900, 0.0623475900, 0.1642666000, 0.4661645000, 1.3569480000", \
                            "0.0324778200, 0.0375204900, 0.0490105100, 0.0738818100, 0.1648853000, 0.4661646000, 1.3569520000", \
                            "0.0513049800, 0.0592010700, 0.0775885600, 0.1133322000, 0.1883389000, 0.4664047000, 1.3570260000", \
                            "0.0849292000, 0.0955468400, 0.1223147000, 0.1793150000, 0.2796569000, 0.5067394000, 1.3573120000", \
                            "0.1546057000, 0.1673562000, 0.2015368000, 0.2826068000, 0.4426248000, 0.7098306000, 1.4145110000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0230505800, 0.0531329300, 0.1224745000, 0.2823108000, 0.6507428000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0054350120, 0.0073289560, 0.0129465700, 0.0295593600, 0.0785860500, 0.2232495000, 0.6501121000", \
                            "0.0077564150, 0.0090800690, 0.0136610600, 0.0295723000, 0.0785949200, 0.2232514000, 0.6501133000", \
                            "0.0127870800, 0.0149530600, 0.0199653800, 0.0325527100, 0.0786098900, 0.2232724000, 0.6501197000", \
                            "0.0216922900, 0.0249748300, 0.0325775000, 0.0481010500, 0.0852410000, 0.2233413000, 0.6501286000", \
                            "0.0383437000, 0.0431390900, 0.0543902600, 0.0776312000, 0.1213043000, 0.2341737000, 0.6502006000", \
                            "0.0711752100, 0.0780747400, 0.0944363400, 0.1285598000, 0.1937012000, 0.3109476000, 0.6626195000", \
                            "0.1395649000, 0.1487116000, 0.1719042000, 0.2217248000, 0.3173779000, 0.4927438000, 0.8122644000");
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
