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
            capacitance        : 0.0049514312;
            rise_capacitance   : 0.0049514312;
            fall_capacitance   : 0.0049504875;
            max_transition     : 5.0000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!A";
            max_capacitance    : 0.3300000000;
            max_transition     : 2.4875440000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0114234644, 0.0116014257, 0.0118881480, 0.0121537434, 0.0122974627, 0.0123358984, 0.0123708189", \
                            "0.0110597823, 0.0111774555, 0.0114307858, 0.0118415013, 0.0121289005, 0.0122926163, 0.0123467367", \
                            "0.0110263828, 0.0110459600, 0.0111577543, 0.0114348698, 0.0118257890, 0.0121467848, 0.0122617052", \
                            "0.0116240346, 0.0115811958, 0.0115038221, 0.0114615776, 0.0115540968, 0.0118805326, 0.0121330531", \
                            "0.0140362612, 0.0138714545, 0.0135363847, 0.0130058202, 0.0123991394, 0.0118962952, 0.0119600157", \
                            "0.0219377248, 0.0215523580, 0.0207129683, 0.0192801638, 0.0172787630, 0.0150335188, 0.0128636393", \
                            "0.0457239414, 0.0450435347, 0.0434059050, 0.0402244604, 0.0354025797, 0.0291629354, 0.0222330559");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("-0.0026244839, -0.0024656960, -0.0022266735, -0.0020335987, -0.0019423550, -0.0019084624, -0.0019006762", \
                            "-0.0031529661, -0.0029795862, -0.0026471717, -0.0022684328, -0.0020425651, -0.0019499206, -0.0019189024", \
                            "-0.0035189736, -0.0034060737, -0.0031512272, -0.0026829683, -0.0022518206, -0.0020284241, -0.0019433259", \
                            "-0.0032857378, -0.0033028859, -0.0032789994, -0.0030566605, -0.0025934808, -0.0022031883, -0.0020113381", \
                            "-0.0012240376, -0.0014575137, -0.0018941167, -0.0023845139, -0.0025565982, -0.0023272497, -0.0020874955", \
                            "0.0064405604, 0.0058876203, 0.0046530428, 0.0025754777, 0.0003197518, -0.0011003413, -0.0015946079", \
                            "0.0301150651, 0.0291993250, 0.0269418835, 0.0223376143, 0.0152083940, 0.0078325746, 0.0028882168");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0204781700, 0.0243718000, 0.0352629100, 0.0658255400, 0.1541947000, 0.4138734000, 1.1796630000", \
                            "0.0273995600, 0.0310888700, 0.0418342800, 0.0726191400, 0.1613513000, 0.4212379000, 1.1871180000", \
                            "0.0425143400, 0.0485292100, 0.0623449600, 0.0930479300, 0.1818575000, 0.4420761000, 1.2081300000", \
                            "0.0620563700, 0.0729643100, 0.0982385800, 0.1479342000, 0.2414114000, 0.5012946000, 1.2674890000", \
                            "0.0849878600, 0.1027267000, 0.1455629000, 0.2344687000, 0.3927185000, 0.6709595000, 1.4356370000", \
                            "0.1094632000, 0.1363054000, 0.2024573000, 0.3470748000, 0.6256025000, 1.0983650000, 1.9156730000", \
                            "0.1241954000, 0.1629155000, 0.2609284000, 0.4811628000, 0.9284230000, 1.7569220000, 3.1342670000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0157641300, 0.0182112900, 0.0250308800, 0.0442178100, 0.0999055200, 0.2637356000, 0.7469561000", \
                            "0.0226768300, 0.0252126000, 0.0321316300, 0.0515712700, 0.1074627000, 0.2713862000, 0.7546420000", \
                            "0.0353360100, 0.0400125400, 0.0509257600, 0.0728165500, 0.1288868000, 0.2929779000, 0.7763062000", \
                            "0.0544757000, 0.0627530100, 0.0820788500, 0.1207613000, 0.1901171000, 0.3540932000, 0.8374325000", \
                            "0.0815603500, 0.0959256600, 0.1295718000, 0.1976917000, 0.3203581000, 0.5279828000, 1.0102850000", \
                            "0.1165430000, 0.1404356000, 0.1972501000, 0.3143988000, 0.5290212000, 0.8949609000, 1.5014220000", \
                            "0.1561303000, 0.1931797000, 0.2842177000, 0.4786147000, 0.8454274000, 1.4849380000, 2.5523950000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0156169600, 0.0206766900, 0.0356082600, 0.0796692900, 0.2096573000, 0.5931947000, 1.7248940000", \
                            "0.0164957800, 0.0208819300, 0.0356329900, 0.0796773400, 0.2096579000, 0.5931961000, 1.7248960000", \
                            "0.0292840800, 0.0334888700, 0.0430833600, 0.0808116700, 0.2096931000, 0.5932031000, 1.7249000000", \
                            "0.0539503700, 0.0614016300, 0.0781473000, 0.1109272000, 0.2157701000, 0.5932819000, 1.7248980000", \
                            "0.0982333700, 0.1117361000, 0.1432424000, 0.2037780000, 0.3070369000, 0.6122601000, 1.7251240000", \
                            "0.1885363000, 0.2090568000, 0.2601410000, 0.3695040000, 0.5623772000, 0.8695754000, 1.7765580000", \
                            "0.4088345000, 0.4353110000, 0.5068664000, 0.6756608000, 1.0163630000, 1.5917840000, 2.4875440000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0084674310, 0.0113164400, 0.0197051400, 0.0444743500, 0.1175758000, 0.3332835000, 0.9697732000", \
                            "0.0100161600, 0.0122321600, 0.0198156200, 0.0445012100, 0.1175825000, 0.3332854000, 0.9697744000", \
                            "0.0191062500, 0.0220655400, 0.0289724800, 0.0476510900, 0.1176741000, 0.3333109000, 0.9697841000", \
                            "0.0374128200, 0.0423996800, 0.0540774200, 0.0778405200, 0.1310752000, 0.3334352000, 0.9698568000", \
                            "0.0770016700, 0.0855466000, 0.1053045000, 0.1450792000, 0.2183109000, 0.3750892000, 0.9705104000", \
                            "0.1659549000, 0.1803562000, 0.2141848000, 0.2821708000, 0.4055531000, 0.6234231000, 1.0845170000", \
                            "0.3833450000, 0.4040103000, 0.4578924000, 0.5742819000, 0.7868358000, 1.1531090000, 1.7857430000");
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
