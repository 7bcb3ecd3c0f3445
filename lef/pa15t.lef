# pa15t.lef written by pasize views from the abstracts in build/lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE pa15t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.100 ;
END pa15t

MACRO pa15t__inv_2
  CLASS CORE ;
  FOREIGN pa15t__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.100 ;
  SYMMETRY X Y ;
  SITE pa15t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.085 2.125 0.415 2.295 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.175 0.085 0.345 0.940 ;
        RECT 1.035 0.085 1.205 0.940 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.380 1.570 5.290 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 3.815 0.345 5.015 ;
        RECT 1.035 3.815 1.205 5.015 ;
        RECT 0.000 5.015 1.380 5.185 ;
      LAYER met1 ;
        RECT 0.000 4.860 1.380 5.340 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.270 0.775 4.825 ;
    END
  END Y
END pa15t__inv_2

MACRO pa15t__tap_1
  CLASS CORE ;
  FOREIGN pa15t__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.100 ;
  SYMMETRY X Y ;
  SITE pa15t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.145 0.085 0.315 1.770 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.380 0.650 5.290 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.145 3.330 0.315 5.015 ;
        RECT 0.000 5.015 0.460 5.185 ;
      LAYER met1 ;
        RECT 0.000 4.860 0.460 5.340 ;
    END
  END VPWR
END pa15t__tap_1

MACRO pa15t__tie_1
  CLASS CORE ;
  FOREIGN pa15t__tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.100 ;
  SYMMETRY X Y ;
  SITE pa15t ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 3.815 0.775 4.825 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 0.270 1.725 0.940 ;
        RECT 1.525 0.425 1.555 0.595 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.175 0.085 0.345 0.940 ;
        RECT 1.125 0.085 1.295 0.940 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.380 2.490 5.290 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.175 3.815 0.345 5.015 ;
        RECT 1.125 3.815 1.295 5.015 ;
        RECT 0.000 5.015 2.300 5.185 ;
      LAYER met1 ;
        RECT 0.000 4.860 2.300 5.340 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.605 0.270 0.775 2.465 ;
        RECT 0.310 2.465 0.775 2.635 ;
        RECT 1.260 2.465 1.725 2.635 ;
        RECT 1.555 2.635 1.725 4.825 ;
  END
END pa15t__tie_1

END LIBRARY
