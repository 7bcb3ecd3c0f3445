# pa15t__tie_1 abstract, written by pasize from its GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pa15t__tie_1
  CLASS CORE ;
  FOREIGN pa15t__tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.100 ;
  SYMMETRY X Y ;
  SITE pa15t ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 3.825 0.345 3.995 ;
        RECT 0.175 3.995 0.345 4.840 ;
        RECT 0.145 4.505 0.175 4.675 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 0.260 1.205 1.105 ;
        RECT 1.205 0.425 1.235 0.595 ;
        RECT 1.035 1.105 1.235 1.275 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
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
      LAYER met1 ;
        RECT 0.000 4.860 1.380 5.340 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.605 0.085 0.775 0.930 ;
        RECT 0.175 0.260 0.265 1.615 ;
        RECT 0.265 0.260 0.345 1.365 ;
        RECT 0.265 1.365 0.435 1.695 ;
        RECT 0.945 3.065 1.115 3.395 ;
        RECT 1.115 3.145 1.205 3.395 ;
        RECT 1.035 3.395 1.205 4.840 ;
        RECT 0.605 3.830 0.775 5.015 ;
        RECT 0.000 5.015 1.380 5.185 ;
  END
END pa15t__tie_1

END LIBRARY
