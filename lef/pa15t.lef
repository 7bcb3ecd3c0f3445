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

MACRO pa15t__fill_1
  CLASS CORE ;
  FOREIGN pa15t__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.100 ;
  SYMMETRY X Y ;
  SITE pa15t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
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
      LAYER met1 ;
        RECT 0.000 4.860 0.460 5.340 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.000 5.015 0.460 5.185 ;
  END
END pa15t__fill_1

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

MACRO pa15t__maj3_1
  CLASS CORE ;
  FOREIGN pa15t__maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.100 ;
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
        RECT 1.465 2.125 1.795 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.865 1.785 3.195 1.955 ;
    END
    PORT
      LAYER li1 ;
        RECT 3.930 2.805 5.640 2.975 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.245 1.785 4.575 1.955 ;
    END
    PORT
      LAYER li1 ;
        RECT 4.655 2.125 4.985 2.295 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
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
        RECT -0.190 2.380 6.630 5.290 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.860 6.440 5.340 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.035 0.260 6.205 4.840 ;
        RECT 6.205 0.425 6.295 0.595 ;
        RECT 6.205 1.105 6.295 1.275 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 1.125 0.085 1.295 1.270 ;
        RECT 3.365 0.085 3.535 1.270 ;
        RECT 5.605 0.085 5.775 0.930 ;
        RECT 0.175 0.260 0.345 1.275 ;
        RECT 0.605 0.260 0.775 3.825 ;
        RECT 1.555 0.260 1.725 1.275 ;
        RECT 2.935 0.260 3.105 1.275 ;
        RECT 3.795 0.260 3.965 0.425 ;
        RECT 4.315 0.260 4.485 1.275 ;
        RECT 4.745 0.260 4.915 1.105 ;
        RECT 3.795 0.425 4.315 0.595 ;
        RECT 3.795 0.595 3.965 1.275 ;
        RECT 4.745 1.105 5.435 1.275 ;
        RECT 0.175 3.825 0.345 4.840 ;
        RECT 0.605 3.825 1.125 3.995 ;
        RECT 1.125 3.825 1.295 4.840 ;
        RECT 1.555 3.825 1.725 4.840 ;
        RECT 2.505 3.825 2.675 4.840 ;
        RECT 3.365 3.825 3.535 4.840 ;
        RECT 4.315 3.825 4.485 4.840 ;
        RECT 4.745 3.825 4.915 4.840 ;
        RECT 5.175 3.825 5.345 4.840 ;
        RECT 2.075 3.830 2.245 5.015 ;
        RECT 2.935 3.830 3.105 5.015 ;
        RECT 3.795 3.830 3.965 5.015 ;
        RECT 5.605 3.830 5.775 5.015 ;
        RECT 0.605 3.995 0.775 4.840 ;
        RECT 0.000 5.015 6.440 5.185 ;
      LAYER mcon ;
        RECT 1.555 0.425 1.725 0.595 ;
        RECT 3.795 0.425 3.965 0.595 ;
        RECT 0.175 0.765 0.345 0.935 ;
        RECT 2.935 0.765 3.105 0.935 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 4.745 1.105 4.915 1.275 ;
        RECT 1.125 3.825 1.295 3.995 ;
        RECT 4.745 3.825 4.915 3.995 ;
        RECT 0.175 4.165 0.345 4.335 ;
        RECT 1.555 4.165 1.725 4.335 ;
        RECT 3.365 4.165 3.535 4.335 ;
        RECT 2.505 4.505 2.675 4.675 ;
        RECT 4.315 4.505 4.485 4.675 ;
        RECT 5.175 4.505 5.345 4.675 ;
      LAYER met1 ;
        RECT 1.495 0.395 1.785 0.440 ;
        RECT 3.735 0.395 4.025 0.625 ;
        RECT 1.495 0.440 3.735 0.580 ;
        RECT 1.495 0.580 1.785 0.625 ;
        RECT 0.115 0.735 0.405 0.780 ;
        RECT 2.875 0.735 3.165 0.965 ;
        RECT 0.115 0.780 2.875 0.920 ;
        RECT 0.115 0.920 0.405 0.965 ;
        RECT 0.545 1.075 0.835 1.120 ;
        RECT 4.685 1.075 4.975 1.305 ;
        RECT 0.545 1.120 4.685 1.260 ;
        RECT 0.545 1.260 0.835 1.305 ;
        RECT 1.065 3.795 1.355 3.840 ;
        RECT 4.685 3.795 4.975 4.025 ;
        RECT 1.065 3.840 4.685 3.980 ;
        RECT 1.065 3.980 1.355 4.025 ;
        RECT 0.115 4.135 0.405 4.180 ;
        RECT 1.495 4.135 1.785 4.180 ;
        RECT 3.305 4.135 3.595 4.365 ;
        RECT 0.115 4.180 3.305 4.320 ;
        RECT 0.115 4.320 0.405 4.365 ;
        RECT 1.495 4.320 1.785 4.365 ;
        RECT 2.445 4.475 2.735 4.520 ;
        RECT 4.255 4.475 4.545 4.520 ;
        RECT 5.115 4.475 5.405 4.705 ;
        RECT 2.445 4.520 5.115 4.660 ;
        RECT 2.445 4.660 2.735 4.705 ;
        RECT 4.255 4.660 4.545 4.705 ;
  END
END pa15t__maj3_1

MACRO pa15t__tap_1
  CLASS CORE ;
  FOREIGN pa15t__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.100 ;
  SYMMETRY X Y ;
  SITE pa15t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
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
      LAYER met1 ;
        RECT 0.000 4.860 2.300 5.340 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.305 0.085 1.995 1.770 ;
        RECT 0.305 3.330 1.995 5.015 ;
        RECT 0.000 5.015 2.300 5.185 ;
  END
END pa15t__tap_1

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
