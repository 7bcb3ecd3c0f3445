/* ============================================================================ */
/* cells.lib    pins of the block test cells                                  */
/* ============================================================================ */

library ("cells") {
    time_unit : "1ns";
    cell ("pa15t__inv_2") {
        area : 7.0;
        pg_pin ("VGND") {
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell ("pa15t__tap_1") {
        area : 7.0;
        pg_pin ("VGND") {
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
        }
    }
    cell ("pa15t__tie_1") {
        area : 7.0;
        pg_pin ("VGND") {
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
        }
        pin ("HI") {
            direction : "output";
        }
        pin ("LO") {
            direction : "output";
        }
    }
    cell ("pa15t__maj3_1") {
        area : 7.0;
        pg_pin ("VGND") {
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell ("pa15t__dice_lat_1") {
        area : 7.0;
        pg_pin ("VGND") {
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
            clock : true;
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "D";
            }
        }
    }
    cell ("pa15t__buf_16") {
        area : 7.0;
        pg_pin ("VGND") {
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell ("pa15t__fill_1") {
        area : 7.0;
        pg_pin ("VGND") {
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
        }
    }
}
