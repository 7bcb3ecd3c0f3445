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
        cell_leakage_power : 5.4122480000;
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
            value : 0.0155999664;
        }
        leakage_power () {
            when  : "A";
            value : 5.4122480000;
        }
        pin ("A") {
            direction          : "input";
            capacitance        : 0.0052647688;
            rise_capacitance   : 0.0052647688;
            fall_capacitance   : 0.0052646687;
            max_transition     : 5.0000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!A";
            max_capacitance    : 0.3300000000;
            max_transition     : 2.4925940000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0110074949, 0.0112077921, 0.0115187060, 0.0117654203, 0.0119116961, 0.0119614819, 0.0119771729", \
                            "0.0106419888, 0.0107834059, 0.0110856638, 0.0114672581, 0.0117772139, 0.0119069997, 0.0119370907", \
                            "0.0106047652, 0.0106344223, 0.0107662322, 0.0110785465, 0.0114955424, 0.0117563681, 0.0118760591", \
                            "0.0111528488, 0.0111072739, 0.0110447798, 0.0110281341, 0.0111612900, 0.0115221157, 0.0117570067", \
                            "0.0134034427, 0.0132349719, 0.0129037418, 0.0123936561, 0.0118658519, 0.0114754777, 0.0115711686", \
                            "0.0208230005, 0.0204238737, 0.0195670436, 0.0181435179, 0.0162219537, 0.0141806995, 0.0122363904", \
                            "0.0431700121, 0.0424742453, 0.0408116552, 0.0376150095, 0.0328536053, 0.0268461111, 0.0204458021");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("-0.0027577465, -0.0025796466, -0.0023136481, -0.0021067972, -0.0020118415, -0.0019771650, -0.0019695867", \
                            "-0.0033126767, -0.0031199048, -0.0027533943, -0.0023520474, -0.0021159237, -0.0020200312, -0.0019883569", \
                            "-0.0036727643, -0.0035540564, -0.0032810499, -0.0027837830, -0.0023318033, -0.0021009027, -0.0020134525", \
                            "-0.0034638167, -0.0034771728, -0.0034378783, -0.0031919074, -0.0026996397, -0.0022879391, -0.0020863609", \
                            "-0.0015465123, -0.0017759868, -0.0021898923, -0.0026258414, -0.0027365977, -0.0024572172, -0.0021842629", \
                            "0.0056408471, 0.0050863710, 0.0038714095, 0.0018905484, -0.0001695692, -0.0014162626, -0.0017997131", \
                            "0.0278712027, 0.0269492226, 0.0247002611, 0.0201950320, 0.0134140677, 0.0066528082, 0.0021967385");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0197571900, 0.0237113800, 0.0346670200, 0.0652336000, 0.1535817000, 0.4132448000, 1.1790290000", \
                            "0.0267131500, 0.0304549400, 0.0412531600, 0.0720754600, 0.1607720000, 0.4206282000, 1.1864650000", \
                            "0.0410995700, 0.0473853200, 0.0616167400, 0.0925087300, 0.1813330000, 0.4414970000, 1.2075150000", \
                            "0.0588042400, 0.0702635100, 0.0963873200, 0.1469546000, 0.2408320000, 0.5007431000, 1.2668990000", \
                            "0.0770992100, 0.0958252800, 0.1404043000, 0.2313995000, 0.3912693000, 0.6701939000, 1.4350130000", \
                            "0.0891713900, 0.1175859000, 0.1868128000, 0.3360782000, 0.6195796000, 1.0958070000, 1.9144000000", \
                            "0.0700393600, 0.1110577000, 0.2139580000, 0.4425995000, 0.9020120000, 1.7430160000, 3.1287680000");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0165410800, 0.0192730700, 0.0268365900, 0.0480139300, 0.1094074000, 0.2900014000, 0.8226602000", \
                            "0.0235398300, 0.0262536300, 0.0339239500, 0.0554033500, 0.1170369000, 0.2977380000, 0.8304374000", \
                            "0.0368633000, 0.0418911300, 0.0533955200, 0.0767819000, 0.1386723000, 0.3195701000, 0.8523579000", \
                            "0.0574864100, 0.0664139500, 0.0869532500, 0.1276591000, 0.2004530000, 0.3813249000, 0.9141975000", \
                            "0.0885021200, 0.1039440000, 0.1397399000, 0.2115345000, 0.3398208000, 0.5569746000, 1.0890050000", \
                            "0.1345856000, 0.1601817000, 0.2204876000, 0.3437833000, 0.5685708000, 0.9503348000, 1.5851840000", \
                            "0.2061821000, 0.2457018000, 0.3420759000, 0.5462859000, 0.9299965000, 1.5980490000, 2.7105680000");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0145471400, 0.0196141900, 0.0345560500, 0.0786181800, 0.2086069000, 0.5921455000, 1.7238460000", \
                            "0.0155592000, 0.0199223600, 0.0345749700, 0.0786273800, 0.2086117000, 0.5921478000, 1.7238480000", \
                            "0.0284316100, 0.0327967800, 0.0423643300, 0.0798253900, 0.2086330000, 0.5921464000, 1.7238520000", \
                            "0.0529340000, 0.0605991700, 0.0776453500, 0.1104623000, 0.2148539000, 0.5922465000, 1.7238550000", \
                            "0.0974198100, 0.1113987000, 0.1434949000, 0.2041518000, 0.3069349000, 0.6113756000, 1.7240890000", \
                            "0.1886826000, 0.2100697000, 0.2627692000, 0.3736637000, 0.5656705000, 0.8709262000, 1.7740120000", \
                            "0.4117629000, 0.4393462000, 0.5137942000, 0.6874594000, 1.0318560000, 1.6035000000, 2.4925940000");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0087853180, 0.0119578900, 0.0213164800, 0.0489556700, 0.1305368000, 0.3712573000, 1.0815540000", \
                            "0.0100614700, 0.0126840800, 0.0213442500, 0.0489826700, 0.1305462000, 0.3712604000, 1.0815550000", \
                            "0.0191368500, 0.0223164000, 0.0297137200, 0.0514272700, 0.1305891000, 0.3712777000, 1.0815650000", \
                            "0.0374552400, 0.0429331400, 0.0554384900, 0.0807260200, 0.1416113000, 0.3714612000, 1.0815970000", \
                            "0.0770084400, 0.0863732400, 0.1076510000, 0.1499406000, 0.2275266000, 0.4051465000, 1.0821950000", \
                            "0.1661553000, 0.1818102000, 0.2181663000, 0.2905059000, 0.4209700000, 0.6508008000, 1.1774910000", \
                            "0.3851878000, 0.4074396000, 0.4650671000, 0.5883169000, 0.8125798000, 1.1985670000, 1.8662220000");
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
        cell_leakage_power : 0.0000000513;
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
            value : 0.0000000513;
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
