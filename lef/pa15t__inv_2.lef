# pa15t__inv_2 abstract, written by pasize from its GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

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
        RECT 0.265 1.705 0.435 2.035 ;
        RECT 0.145 1.785 0.265 1.955 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.515 2.465 0.845 2.635 ;
    END
  END A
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.260 0.775 1.105 ;
        RECT 0.605 1.105 1.205 1.275 ;
        RECT 1.035 1.275 1.205 3.485 ;
        RECT 0.605 3.485 1.205 3.655 ;
        RECT 0.605 3.655 0.775 4.840 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.175 0.085 0.345 1.270 ;
        RECT 0.175 3.830 0.345 5.015 ;
        RECT 1.035 3.830 1.205 5.015 ;
        RECT 0.000 5.015 1.380 5.185 ;
  END
END pa15t__inv_2

END LIBRARY
