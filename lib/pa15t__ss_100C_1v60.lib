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
            capacitance        : 0.0050085187;
            rise_capacitance   : 0.0050085187;
            fall_capacitance   : 0.0050067187;
            max_transition     : 5.0000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!A";
            max_capacitance    : 0.3300000000;
            max_transition     : 2.4878920000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0115170164, 0.0116928176, 0.0119745479, 0.0122377434, 0.0123651426, 0.0124206984, 0.0124396189", \
                            "0.0111401822, 0.0112634555, 0.0115165457, 0.0119223012, 0.0122300204, 0.0123806162, 0.0124299367", \
                            "0.0111081587, 0.0111279920, 0.0112396743, 0.0114980697, 0.0119086689, 0.0122107847, 0.0123641052", \
                            "0.0117008825, 0.0116543318, 0.0115823821, 0.0115330975, 0.0116168168, 0.0119621325, 0.0122146530", \
                            "0.0141027891, 0.0139420144, 0.0136120647, 0.0130794201, 0.0124863394, 0.0119778951, 0.0120240156", \
                            "0.0219910047, 0.0216093180, 0.0207768083, 0.0193521637, 0.0173549230, 0.0151311187, 0.0129388392", \
                            "0.0457578614, 0.0450825746, 0.0434551849, 0.0402867004, 0.0354752196, 0.0292381354, 0.0223194558");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("-0.0025327158, -0.0023771599, -0.0021425214, -0.0019512385, -0.0018602989, -0.0018264063, -0.0018186041", \
                            "-0.0030626860, -0.0028905541, -0.0025618036, -0.0021857527, -0.0019606050, -0.0018679285, -0.0018368303", \
                            "-0.0034381655, -0.0033209776, -0.0030664671, -0.0026004642, -0.0021700685, -0.0019465600, -0.0018613498", \
                            "-0.0032115057, -0.0032260138, -0.0031988952, -0.0029754844, -0.0025124327, -0.0021217242, -0.0019295220", \
                            "-0.0011631767, -0.0013923727, -0.0018224286, -0.0023079458, -0.0024772461, -0.0022467135, -0.0020061114", \
                            "0.0064804245, 0.0059335964, 0.0047091790, 0.0026430698, 0.0003953807, -0.0010215364, -0.0015142158", \
                            "0.0301321612, 0.0292225011, 0.0269770596, 0.0223889504, 0.0152741461, 0.0079077827, 0.0029669289");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0207432300, 0.0246248800, 0.0355040200, 0.0660605100, 0.1544334000, 0.4141100000, 1.1799000000", \
                            "0.0276492200, 0.0313279500, 0.0420742400, 0.0728540200, 0.1615852000, 0.4214765000, 1.1873550000", \
                            "0.0429337000, 0.0488871300, 0.0626155400, 0.0932818100, 0.1820911000, 0.4423118000, 1.2083420000", \
                            "0.0628073800, 0.0736056100, 0.0987328300, 0.1482419000, 0.2416450000, 0.5015262000, 1.2677000000", \
                            "0.0861899300, 0.1037839000, 0.1463891000, 0.2350087000, 0.3930282000, 0.6711892000, 1.4358690000", \
                            "0.1112628000, 0.1379041000, 0.2037350000, 0.3479731000, 0.6261823000, 1.0986780000, 1.9159290000", \
                            "0.1267544000, 0.1652459000, 0.2628361000, 0.4825544000, 0.9293613000, 1.7574970000, 3.1346960000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0159316300, 0.0183729400, 0.0251848100, 0.0443682700, 0.1000555000, 0.2638856000, 0.7471062000", \
                            "0.0228692100, 0.0253760400, 0.0322880100, 0.0517221500, 0.1076127000, 0.2715362000, 0.7547920000", \
                            "0.0356644200, 0.0402905500, 0.0511209100, 0.0729667100, 0.1290361000, 0.2931275000, 0.7764560000", \
                            "0.0550367300, 0.0632563900, 0.0824452400, 0.1210016000, 0.1902645000, 0.3542422000, 0.8375822000", \
                            "0.0825431500, 0.0967719500, 0.1302098000, 0.1981078000, 0.3206266000, 0.5281295000, 1.0104340000", \
                            "0.1181619000, 0.1418392000, 0.1983243000, 0.3151075000, 0.5294618000, 0.8952120000, 1.5015690000", \
                            "0.1586028000, 0.1953882000, 0.2859575000, 0.4798065000, 0.8461876000, 1.4853570000, 2.5525440000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0159270100, 0.0209930200, 0.0359289100, 0.0799873000, 0.2099751000, 0.5935125000, 1.7252120000", \
                            "0.0167738600, 0.0211993900, 0.0359557000, 0.0799986400, 0.2099773000, 0.5935138000, 1.7252150000", \
                            "0.0296023900, 0.0337438800, 0.0432638600, 0.0811334700, 0.2100132000, 0.5935231000, 1.7252180000", \
                            "0.0544617100, 0.0618670700, 0.0785155000, 0.1111745000, 0.2160334000, 0.5935942000, 1.7252130000", \
                            "0.0991458900, 0.1125320000, 0.1438120000, 0.2041273000, 0.3072366000, 0.6125322000, 1.7254360000", \
                            "0.1898947000, 0.2102803000, 0.2611480000, 0.3702158000, 0.5627311000, 0.8697927000, 1.7769730000", \
                            "0.4105246000, 0.4369386000, 0.5082854000, 0.6767376000, 1.0170200000, 1.5920580000, 2.4878920000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0086599290, 0.0114885100, 0.0198843700, 0.0446540000, 0.1177555000, 0.3334627000, 0.9699520000", \
                            "0.0101715900, 0.0123498600, 0.0199673600, 0.0446759400, 0.1177639000, 0.3334653000, 0.9699529000", \
                            "0.0193059300, 0.0221885500, 0.0290832900, 0.0478138600, 0.1178519000, 0.3334877000, 0.9699634000", \
                            "0.0377838800, 0.0427291700, 0.0542695500, 0.0779684400, 0.1312468000, 0.3336228000, 0.9700370000", \
                            "0.0775773000, 0.0860260000, 0.1056692000, 0.1452793000, 0.2184500000, 0.3752072000, 0.9706864000", \
                            "0.1669218000, 0.1811817000, 0.2148258000, 0.2825869000, 0.4058697000, 0.6235984000, 1.0846650000", \
                            "0.3846719000, 0.4052724000, 0.4589335000, 0.5749539000, 0.7872872000, 1.1533280000, 1.7855990000");
                }
            }
        }
    }

    cell ("pa15t__maj3_1") {
        area               : 32.8440000000;
        cell_footprint     : "pa15t__maj3";
        cell_leakage_power : 10.8355968000;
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
            value : 2.7289152000;
        }
        leakage_power () {
            when  : "!A&!B&C";
            value : 2.7526224000;
        }
        leakage_power () {
            when  : "!A&B&!C";
            value : 2.7355728000;
        }
        leakage_power () {
            when  : "!A&B&C";
            value : 8.7522480000;
        }
        leakage_power () {
            when  : "A&!B&!C";
            value : 2.7451264000;
        }
        leakage_power () {
            when  : "A&!B&C";
            value : 10.8355968000;
        }
        leakage_power () {
            when  : "A&B&!C";
            value : 6.7750960000;
        }
        leakage_power () {
            when  : "A&B&C";
            value : 1.2804484800;
        }
        pin ("A") {
            direction          : "input";
            capacitance        : 0.0097870625;
            rise_capacitance   : 0.0097870625;
            fall_capacitance   : 0.0097520625;
            max_transition     : 5.0000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    values ("-0.0105648278, -0.0105830387, -0.0105621523, -0.0105654663, -0.0105644879, -0.0105623502, -0.0105568227");
                }
                fall_power ("power_7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    values ("0.0142547439, 0.0141985010, 0.0141992434, 0.0142199135, 0.0142150358, 0.0142123415, 0.0142145250");
                }
            }
        }
        pin ("B") {
            direction          : "input";
            capacitance        : 0.0094995625;
            rise_capacitance   : 0.0094995625;
            fall_capacitance   : 0.0094446250;
            max_transition     : 5.0000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    values ("-0.0132630205, -0.0132794713, -0.0132594324, -0.0132642013, -0.0132653797, -0.0132654568, -0.0132649117");
                }
                fall_power ("power_7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    values ("0.0134904400, 0.0133904052, 0.0133673721, 0.0133733873, 0.0133593768, 0.0133480037, 0.0133404048");
                }
            }
        }
        pin ("C") {
            direction          : "input";
            capacitance        : 0.0050466437;
            rise_capacitance   : 0.0050466437;
            fall_capacitance   : 0.0050464312;
            max_transition     : 5.0000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    values ("-0.0016750535, -0.0016822405, -0.0016720904, -0.0016729253, -0.0016707335, -0.0016673549, -0.0016602796");
                }
                fall_power ("power_7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    values ("0.0073409838, 0.0073209808, 0.0073269869, 0.0073410481, 0.0073418959, 0.0073432425, 0.0073486698");
                }
            }
        }
        pin ("X") {
            direction          : "output";
            function           : "(A&B)|(B&C)|(C&A)";
            max_capacitance    : 0.1650000000;
            max_transition     : 1.7491510000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0106557158, 0.0107170742, 0.0108582579, 0.0110977556, 0.0113712737, 0.0116433928, 0.0119264753", \
                            "0.0103216517, 0.0103835382, 0.0105216339, 0.0107609715, 0.0110303297, 0.0112848488, 0.0115471313", \
                            "0.0097213740, 0.0097709564, 0.0099090681, 0.0101325658, 0.0103942439, 0.0106268430, 0.0108443255", \
                            "0.0088547108, 0.0088979413, 0.0089944850, 0.0091701426, 0.0094027007, 0.0096576998, 0.0098575823", \
                            "0.0087796502, 0.0087902247, 0.0088333444, 0.0089506020, 0.0091948401, 0.0096032793, 0.0098367618", \
                            "0.0123896970, 0.0123671194, 0.0123413911, 0.0123493688, 0.0124758469, 0.0128582060, 0.0115300885", \
                            "0.0273605352, 0.0272888377, 0.0271708694, 0.0270255670, 0.0269390851, 0.0269734443, 0.0281029268");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0403782324, 0.0404444696, 0.0406021810, 0.0408834703, 0.0411137663, 0.0413919511, 0.0416045483", \
                            "0.0399839466, 0.0400498638, 0.0402054952, 0.0404882245, 0.0407583605, 0.0409957454, 0.0412120225", \
                            "0.0392892869, 0.0393232041, 0.0394618755, 0.0397282848, 0.0400133008, 0.0402540456, 0.0405116028", \
                            "0.0388108536, 0.0388559708, 0.0389776822, 0.0391972115, 0.0394654275, 0.0397818524, 0.0400197295", \
                            "0.0398352123, 0.0398577695, 0.0399295609, 0.0401033302, 0.0403739462, 0.0407575710, 0.0410573681", \
                            "0.0452038490, 0.0451769662, 0.0451698776, 0.0452460469, 0.0454675429, 0.0457919678, 0.0460189649", \
                            "0.0630726081, 0.0629662053, 0.0628274367, 0.0627440860, 0.0628105419, 0.0630573668, 0.0634805239");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0079443392, 0.0080046257, 0.0081406574, 0.0083636750, 0.0086096731, 0.0088529922, 0.0091104747", \
                            "0.0074608190, 0.0075208175, 0.0076545932, 0.0078731308, 0.0081077690, 0.0083168481, 0.0085231306", \
                            "0.0069702049, 0.0070029553, 0.0071295470, 0.0073421647, 0.0075747228, 0.0077724419, 0.0079435244", \
                            "0.0064133166, 0.0064641470, 0.0065660027, 0.0067629404, 0.0069487785, 0.0071744976, 0.0073551801", \
                            "0.0064116928, 0.0064331312, 0.0064949069, 0.0066304365, 0.0069002747, 0.0074560738, 0.0076703563", \
                            "0.0091543064, 0.0091424488, 0.0091380165, 0.0091808742, 0.0093406323, 0.0096917914, 0.0086660739", \
                            "0.0222315350, 0.0221748774, 0.0220828291, 0.0219818468, 0.0219628849, 0.0220934040, 0.0232052865");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0418057698, 0.0418726470, 0.0420298784, 0.0423100477, 0.0425496237, 0.0428526085, 0.0431008856", \
                            "0.0415075155, 0.0415731127, 0.0417301842, 0.0420101934, 0.0422868894, 0.0425501943, 0.0428015114", \
                            "0.0411451047, 0.0411828619, 0.0413288933, 0.0415885826, 0.0418779186, 0.0421425034, 0.0424335006", \
                            "0.0408411618, 0.0408896390, 0.0410214305, 0.0412502397, 0.0415410157, 0.0418616006, 0.0421298777", \
                            "0.0409734260, 0.0410065432, 0.0410975346, 0.0412975439, 0.0415854399, 0.0420269847, 0.0422312618", \
                            "0.0441634102, 0.0441440474, 0.0441542389, 0.0442473682, 0.0444651841, 0.0447507290, 0.0448188461", \
                            "0.0581556887, 0.0580684859, 0.0579541973, 0.0578937266, 0.0579670626, 0.0581804474, 0.0584776846");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0130806655, 0.0131420801, 0.0132769423, 0.0134889176, 0.0136999838, 0.0138768705, 0.0140332463", \
                            "0.0130238835, 0.0130855861, 0.0132190083, 0.0134346637, 0.0136498898, 0.0138254965, 0.0139786723", \
                            "0.0127463534, 0.0128049360, 0.0129274782, 0.0131316136, 0.0133562797, 0.0135402064, 0.0136965822", \
                            "0.0122756766, 0.0123151392, 0.0124012974, 0.0125678327, 0.0128230589, 0.0130524256, 0.0132360014", \
                            "0.0126274345, 0.0126358251, 0.0126718073, 0.0127749826, 0.0129697288, 0.0134725355, 0.0136945113", \
                            "0.0168772751, 0.0168530256, 0.0168219678, 0.0168209832, 0.0169256493, 0.0172167760, 0.0157091518", \
                            "0.0341847993, 0.0341106299, 0.0339856521, 0.0338278675, 0.0337109336, 0.0337107003, 0.0347262761");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0292147488, 0.0292832269, 0.0294387006, 0.0296889560, 0.0299011879, 0.0301058147, 0.0302612422", \
                            "0.0290007831, 0.0290676612, 0.0292226549, 0.0294751503, 0.0297067422, 0.0298910491, 0.0300482366", \
                            "0.0285794037, 0.0286307618, 0.0287670355, 0.0290078509, 0.0292512828, 0.0294397496, 0.0296178971", \
                            "0.0283790513, 0.0284265694, 0.0285455631, 0.0287486185, 0.0289885305, 0.0292353973, 0.0294164248", \
                            "0.0295770125, 0.0295966906, 0.0296612843, 0.0298246597, 0.0300730516, 0.0303775185, 0.0306369460", \
                            "0.0349907764, 0.0349595745, 0.0349432082, 0.0350045036, 0.0351920955, 0.0354912824, 0.0355763099", \
                            "0.0531008356, 0.0529800337, 0.0528196674, 0.0527051228, 0.0527304747, 0.0529312616, 0.0532873290");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.1168179000, 0.1249120000, 0.1434929000, 0.1863538000, 0.2921940000, 0.5664379000, 1.2850300000", \
                            "0.1232115000, 0.1313076000, 0.1498913000, 0.1927647000, 0.2986220000, 0.5728410000, 1.2913850000", \
                            "0.1420005000, 0.1500993000, 0.1686706000, 0.2114871000, 0.3173513000, 0.5915855000, 1.3100940000", \
                            "0.1959483000, 0.2040499000, 0.2225352000, 0.2652856000, 0.3711324000, 0.6454779000, 1.3641000000", \
                            "0.2953439000, 0.3046376000, 0.3247667000, 0.3688524000, 0.4759148000, 0.7520288000, 1.4706840000", \
                            "0.4453427000, 0.4584547000, 0.4846439000, 0.5338679000, 0.6419386000, 0.9182308000, 1.6395280000", \
                            "0.6588826000, 0.6780075000, 0.7167718000, 0.7848771000, 0.9046135000, 1.1840660000, 1.9118810000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.1835734000, 0.1923222000, 0.2113479000, 0.2502664000, 0.3321651000, 0.5260376000, 1.0266910000", \
                            "0.1873834000, 0.1961329000, 0.2151545000, 0.2540819000, 0.3359886000, 0.5298671000, 1.0304890000", \
                            "0.2013318000, 0.2100476000, 0.2290435000, 0.2679635000, 0.3498764000, 0.5437581000, 1.0443940000", \
                            "0.2496433000, 0.2583480000, 0.2772328000, 0.3161024000, 0.3981955000, 0.5921240000, 1.0928210000", \
                            "0.3625795000, 0.3721717000, 0.3927462000, 0.4341702000, 0.5199373000, 0.7166414000, 1.2173350000", \
                            "0.5220114000, 0.5345874000, 0.5604290000, 0.6086256000, 0.7003012000, 0.9015538000, 1.4110560000", \
                            "0.7382093000, 0.7549384000, 0.7894546000, 0.8525401000, 0.9610180000, 1.1726070000, 1.6827750000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0350813600, 0.0434514300, 0.0642537200, 0.1186572000, 0.2679377000, 0.6708947000, 1.7314920000", \
                            "0.0351076300, 0.0434608600, 0.0642660700, 0.1186526000, 0.2679263000, 0.6708674000, 1.7314350000", \
                            "0.0350335500, 0.0434850600, 0.0643885500, 0.1186737000, 0.2679213000, 0.6708529000, 1.7313820000", \
                            "0.0364222700, 0.0452887500, 0.0663488000, 0.1201009000, 0.2681919000, 0.6708405000, 1.7313820000", \
                            "0.0423177800, 0.0508600200, 0.0722609300, 0.1268227000, 0.2738150000, 0.6723415000, 1.7316640000", \
                            "0.0631157000, 0.0728287400, 0.0937526400, 0.1439733000, 0.2833628000, 0.6772470000, 1.7358990000", \
                            "0.0992244900, 0.1144764000, 0.1451389000, 0.2004631000, 0.3263739000, 0.7015300000, 1.7491510000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0355907000, 0.0434272600, 0.0612450300, 0.1003336000, 0.1912502000, 0.4307710000, 1.0889900000", \
                            "0.0356146100, 0.0434380100, 0.0612402800, 0.1003336000, 0.1912516000, 0.4307675000, 1.0889910000", \
                            "0.0356124300, 0.0434619600, 0.0613945700, 0.1003388000, 0.1912778000, 0.4307799000, 1.0889940000", \
                            "0.0357883800, 0.0435094700, 0.0612852000, 0.1004662000, 0.1915648000, 0.4307969000, 1.0890510000", \
                            "0.0404606400, 0.0482693700, 0.0665121000, 0.1085972000, 0.2048167000, 0.4401586000, 1.0894680000", \
                            "0.0569392400, 0.0654895400, 0.0839730700, 0.1239637000, 0.2192387000, 0.4580844000, 1.1084650000", \
                            "0.0860121400, 0.0973476600, 0.1210133000, 0.1663392000, 0.2592860000, 0.4927007000, 1.1245320000");
                }
            }
            timing () {
                related_pin  : "B";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.1196503000, 0.1277565000, 0.1463495000, 0.1891251000, 0.2946985000, 0.5686907000, 1.2870700000", \
                            "0.1268117000, 0.1349181000, 0.1535147000, 0.1962967000, 0.3018832000, 0.5758691000, 1.2942380000", \
                            "0.1458917000, 0.1540137000, 0.1726328000, 0.2153648000, 0.3209595000, 0.5949677000, 1.3133260000", \
                            "0.1931043000, 0.2012951000, 0.2199536000, 0.2627494000, 0.3684125000, 0.6424550000, 1.3608920000", \
                            "0.2870788000, 0.2965614000, 0.3172581000, 0.3620730000, 0.4688591000, 0.7436565000, 1.4619970000", \
                            "0.4327015000, 0.4458478000, 0.4728846000, 0.5245776000, 0.6343820000, 0.9103853000, 1.6333940000", \
                            "0.6374120000, 0.6560775000, 0.6945512000, 0.7654609000, 0.8923203000, 1.1736960000, 1.8989510000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.1898255000, 0.1985812000, 0.2176205000, 0.2565803000, 0.3386146000, 0.5327463000, 1.0337440000", \
                            "0.1960189000, 0.2047672000, 0.2238071000, 0.2627701000, 0.3448064000, 0.5389479000, 1.0398940000", \
                            "0.2137717000, 0.2225281000, 0.2415582000, 0.2805467000, 0.3626427000, 0.5568633000, 1.0579280000", \
                            "0.2586803000, 0.2674022000, 0.2863778000, 0.3254089000, 0.4077580000, 0.6020677000, 1.1032900000", \
                            "0.3547002000, 0.3645471000, 0.3856711000, 0.4278204000, 0.5136581000, 0.7103142000, 1.2116780000", \
                            "0.5032605000, 0.5156348000, 0.5417349000, 0.5917335000, 0.6867817000, 0.8895921000, 1.3952230000", \
                            "0.7202193000, 0.7367915000, 0.7713285000, 0.8360109000, 0.9500044000, 1.1689120000, 1.6801470000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0329463200, 0.0408656200, 0.0613597900, 0.1167017000, 0.2679255000, 0.6708629000, 1.7314250000", \
                            "0.0329812400, 0.0408976300, 0.0613801500, 0.1166993000, 0.2679142000, 0.6708386000, 1.7313720000", \
                            "0.0330961300, 0.0410563800, 0.0615531400, 0.1167554000, 0.2679048000, 0.6708408000, 1.7313610000", \
                            "0.0340531300, 0.0418790800, 0.0620680600, 0.1172040000, 0.2681263000, 0.6709061000, 1.7313570000", \
                            "0.0409863100, 0.0488712500, 0.0684525100, 0.1210858000, 0.2697742000, 0.6714325000, 1.7316450000", \
                            "0.0593347800, 0.0682694300, 0.0878197500, 0.1355302000, 0.2754062000, 0.6739419000, 1.7345910000", \
                            "0.0905701400, 0.1037695000, 0.1304779000, 0.1801770000, 0.3036245000, 0.6842831000, 1.7404530000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0330531200, 0.0396016100, 0.0548126900, 0.0904140400, 0.1804154000, 0.4258565000, 1.0889900000", \
                            "0.0331173900, 0.0396536800, 0.0548410000, 0.0904372700, 0.1804186000, 0.4258548000, 1.0889900000", \
                            "0.0331975500, 0.0397878900, 0.0550857800, 0.0905843000, 0.1804929000, 0.4258704000, 1.0889950000", \
                            "0.0332438200, 0.0398342400, 0.0552382500, 0.0911285000, 0.1810959000, 0.4259255000, 1.0890450000", \
                            "0.0394871900, 0.0465184800, 0.0623799900, 0.0982969900, 0.1869072000, 0.4290976000, 1.0896110000", \
                            "0.0543883700, 0.0625601900, 0.0802018500, 0.1176001000, 0.2047440000, 0.4397577000, 1.0948880000", \
                            "0.0791740000, 0.0896439800, 0.1116750000, 0.1542895000, 0.2416829000, 0.4648866000, 1.1061270000");
                }
            }
            timing () {
                related_pin  : "C";
                timing_sense : "positive_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.1064151000, 0.1145239000, 0.1331214000, 0.1758981000, 0.2814708000, 0.5554711000, 1.2738600000", \
                            "0.1133016000, 0.1214110000, 0.1400121000, 0.1828016000, 0.2883908000, 0.5623830000, 1.2807590000", \
                            "0.1327197000, 0.1408239000, 0.1594028000, 0.2021083000, 0.3077205000, 0.5817598000, 1.3001370000", \
                            "0.1861617000, 0.1943588000, 0.2129727000, 0.2557048000, 0.3612493000, 0.6354317000, 1.3538970000", \
                            "0.2811511000, 0.2905763000, 0.3108657000, 0.3550520000, 0.4617850000, 0.7377281000, 1.4560210000", \
                            "0.4227501000, 0.4362577000, 0.4632538000, 0.5134707000, 0.6220585000, 0.8983142000, 1.6218400000", \
                            "0.6142427000, 0.6345349000, 0.6757067000, 0.7484221000, 0.8733863000, 1.1564750000, 1.8856790000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.1621068000, 0.1708114000, 0.1897493000, 0.2285041000, 0.3118520000, 0.5112860000, 1.0123400000", \
                            "0.1670052000, 0.1757091000, 0.1946485000, 0.2334150000, 0.3161898000, 0.5156327000, 1.0166490000", \
                            "0.1824433000, 0.1911257000, 0.2100263000, 0.2487915000, 0.3314913000, 0.5309681000, 1.0320090000", \
                            "0.2322943000, 0.2409115000, 0.2596981000, 0.2984380000, 0.3817620000, 0.5814205000, 1.0825540000", \
                            "0.3384735000, 0.3481633000, 0.3688300000, 0.4103738000, 0.4960501000, 0.6970761000, 1.1986320000", \
                            "0.4841579000, 0.4969956000, 0.5233869000, 0.5722532000, 0.6644568000, 0.8761598000, 1.3866790000", \
                            "0.6778628000, 0.6953395000, 0.7314588000, 0.7973966000, 0.9121169000, 1.1550780000, 1.6741670000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0381353100, 0.0464056600, 0.0663835400, 0.1196402000, 0.2679257000, 0.6705899000, 1.7311820000", \
                            "0.0381706900, 0.0464373100, 0.0664145500, 0.1196379000, 0.2679260000, 0.6705895000, 1.7311830000", \
                            "0.0382668500, 0.0466372900, 0.0666284600, 0.1198204000, 0.2679558000, 0.6705871000, 1.7311830000", \
                            "0.0422129400, 0.0504003700, 0.0697440600, 0.1213932000, 0.2684317000, 0.6706274000, 1.7311900000", \
                            "0.0585350800, 0.0669998000, 0.0844650400, 0.1305069000, 0.2729068000, 0.6714452000, 1.7313440000", \
                            "0.0885947700, 0.1018254000, 0.1236257000, 0.1612074000, 0.2852546000, 0.6749199000, 1.7346800000", \
                            "0.1377870000, 0.1598928000, 0.1969862000, 0.2454341000, 0.3438393000, 0.6984208000, 1.7439870000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0013143840, 0.0034552120, 0.0090829510, 0.0238769700, 0.0627670400, 0.1650000000");
                    values ("0.0381718300, 0.0464749200, 0.0647849500, 0.1035306000, 0.1931502000, 0.4314115000, 1.0882450000", \
                            "0.0382148400, 0.0464946500, 0.0648122000, 0.1035511000, 0.1931621000, 0.4314124000, 1.0882450000", \
                            "0.0383058000, 0.0466136800, 0.0650294700, 0.1037873000, 0.1932566000, 0.4314446000, 1.0882480000", \
                            "0.0393001600, 0.0475276900, 0.0659141100, 0.1047452000, 0.1941028000, 0.4315880000, 1.0883070000", \
                            "0.0521187600, 0.0609562700, 0.0794822600, 0.1175513000, 0.2051005000, 0.4377961000, 1.0891350000", \
                            "0.0777370500, 0.0890546900, 0.1110300000, 0.1492311000, 0.2302510000, 0.4550667000, 1.1003720000", \
                            "0.1220102000, 0.1370513000, 0.1653950000, 0.2109185000, 0.2911482000, 0.4953688000, 1.1148280000");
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
