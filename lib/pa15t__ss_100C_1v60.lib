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
            fall_capacitance   : 0.0052614750;
            max_transition     : 5.0000000000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!A";
            max_capacitance    : 0.3300000000;
            max_transition     : 2.4925990000;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0110072398, 0.0112078492, 0.0115185443, 0.0117652605, 0.0118956961, 0.0119614819, 0.0119611728", \
                            "0.0106432856, 0.0107835207, 0.0110673095, 0.0114703294, 0.0117591633, 0.0119069994, 0.0119370906", \
                            "0.0106284303, 0.0106293106, 0.0107138185, 0.0110445205, 0.0114893133, 0.0117560817, 0.0118760459", \
                            "0.0111578343, 0.0111028828, 0.0110215473, 0.0110228512, 0.0112155749, 0.0114898373, 0.0117321456", \
                            "0.0134049984, 0.0132313577, 0.0128942210, 0.0123883400, 0.0118832520, 0.0114770653, 0.0114728549", \
                            "0.0208238996, 0.0204198669, 0.0195649104, 0.0181452850, 0.0162356333, 0.0141692767, 0.0122727678", \
                            "0.0431701331, 0.0424710471, 0.0408113242, 0.0376193002, 0.0328648257, 0.0266170745, 0.0204511212");
                }
                fall_power ("power_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("-0.0027819706, -0.0025723968, -0.0023140799, -0.0021070976, -0.0020118255, -0.0019771490, -0.0019695869", \
                            "-0.0033358393, -0.0031203581, -0.0027383619, -0.0023513287, -0.0021116840, -0.0020201588, -0.0019883569", \
                            "-0.0037113300, -0.0035919841, -0.0031930261, -0.0028754007, -0.0023135810, -0.0021019845, -0.0020183894", \
                            "-0.0034755571, -0.0034937742, -0.0034033712, -0.0031224793, -0.0027946088, -0.0024057611, -0.0020584229", \
                            "-0.0015525555, -0.0017839230, -0.0021743754, -0.0025944008, -0.0026913001, -0.0024556243, -0.0020958882", \
                            "0.0056371945, 0.0050814695, 0.0038802079, 0.0019065927, -0.0001501629, -0.0013976597, -0.0018210190", \
                            "0.0278683510, 0.0269454674, 0.0247067659, 0.0202055445, 0.0134248276, 0.0066604562, 0.0021932736");
                }
            }
            timing () {
                related_pin  : "A";
                timing_sense : "negative_unate";
                timing_type  : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100000000, 0.0281726900, 0.0793700500, 0.2236068000, 0.6299605000, 1.7747680000, 5.0000000000");
                    index_2 ("0.0005000000, 0.0014753460, 0.0043532940, 0.0128452300, 0.0379023300, 0.1118381000, 0.3300000000");
                    values ("0.0197571300, 0.0237115200, 0.0346683500, 0.0652350800, 0.1535809000, 0.4132440000, 1.1790200000", \
                            "0.0267132800, 0.0304550600, 0.0412541700, 0.0720764900, 0.1607731000, 0.4206268000, 1.1864790000", \
                            "0.0410996800, 0.0473843100, 0.0616151600, 0.0925070100, 0.1813337000, 0.4414977000, 1.2075110000", \
                            "0.0588041300, 0.0702633600, 0.0963871100, 0.1469543000, 0.2408315000, 0.5007451000, 1.2668930000", \
                            "0.0770992100, 0.0958250300, 0.1404043000, 0.2313986000, 0.3912693000, 0.6702039000, 1.4350210000", \
                            "0.0891713900, 0.1175859000, 0.1868129000, 0.3360785000, 0.6195796000, 1.0957980000, 1.9144130000", \
                            "0.0700393600, 0.1110576000, 0.2139580000, 0.4425988000, 0.9020095000, 1.7430190000, 3.1287740000");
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
                    values ("0.0145471400, 0.0196141800, 0.0345560700, 0.0786181900, 0.2086069000, 0.5921455000, 1.7238460000", \
                            "0.0155592800, 0.0199224000, 0.0345750100, 0.0786274000, 0.2086117000, 0.5921478000, 1.7238480000", \
                            "0.0284318000, 0.0327957200, 0.0423634500, 0.0798249500, 0.2086330000, 0.5921464000, 1.7238520000", \
                            "0.0529338800, 0.0605990400, 0.0776450900, 0.1104619000, 0.2148537000, 0.5922465000, 1.7238550000", \
                            "0.0974198100, 0.1113980000, 0.1434949000, 0.2041505000, 0.3069349000, 0.6113801000, 1.7240890000", \
                            "0.1886826000, 0.2100702000, 0.2627698000, 0.3736645000, 0.5656705000, 0.8709180000, 1.7740130000", \
                            "0.4117629000, 0.4393469000, 0.5137955000, 0.6874554000, 1.0318510000, 1.6035030000, 2.4925990000");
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
}
