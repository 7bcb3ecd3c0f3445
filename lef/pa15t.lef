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

MACRO pa15t__dice_lat_1
  CLASS CORE ;
  FOREIGN pa15t__dice_lat_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.560 BY 5.100 ;
  SYMMETRY X Y ;
  SITE pa15t ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.785 3.695 1.955 ;
    END
    PORT
      LAYER li1 ;
        RECT 4.745 3.145 5.100 3.315 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.465 2.125 1.795 2.295 ;
        RECT 1.555 2.295 1.725 2.975 ;
        RECT 1.065 2.465 1.555 2.635 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.215 0.260 13.385 4.840 ;
        RECT 13.025 0.425 13.215 0.595 ;
        RECT 13.385 2.465 13.655 2.635 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 16.560 0.240 ;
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
        RECT -0.190 2.380 16.750 5.290 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.860 16.560 5.340 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 16.560 0.085 ;
        RECT 0.175 0.085 0.345 1.270 ;
        RECT 2.075 0.085 2.245 0.930 ;
        RECT 3.025 0.085 3.195 0.930 ;
        RECT 3.975 0.085 4.145 1.270 ;
        RECT 6.740 0.085 6.910 0.930 ;
        RECT 7.690 0.085 7.860 1.270 ;
        RECT 12.310 0.085 12.480 0.930 ;
        RECT 13.735 0.085 13.905 1.270 ;
        RECT 15.655 0.085 15.825 0.930 ;
        RECT 0.605 0.260 0.775 0.425 ;
        RECT 1.125 0.260 1.295 1.275 ;
        RECT 1.555 0.260 1.725 1.785 ;
        RECT 2.505 0.260 2.675 0.935 ;
        RECT 3.455 0.260 3.625 1.445 ;
        RECT 5.270 0.260 5.440 0.425 ;
        RECT 5.790 0.260 5.960 1.275 ;
        RECT 6.220 0.260 6.390 3.825 ;
        RECT 7.170 0.260 7.340 0.935 ;
        RECT 9.935 0.260 10.105 4.840 ;
        RECT 10.455 0.260 10.625 3.485 ;
        RECT 10.885 0.260 11.055 1.275 ;
        RECT 11.405 0.260 11.575 0.935 ;
        RECT 14.185 0.260 14.355 0.425 ;
        RECT 14.705 0.260 14.875 1.275 ;
        RECT 15.135 0.260 15.305 1.275 ;
        RECT 16.085 0.260 16.255 4.840 ;
        RECT 0.605 0.425 1.125 0.595 ;
        RECT 5.270 0.425 5.790 0.595 ;
        RECT 14.185 0.425 14.705 0.595 ;
        RECT 0.605 0.595 0.775 1.955 ;
        RECT 5.270 0.595 5.440 4.840 ;
        RECT 14.185 0.595 14.355 4.840 ;
        RECT 3.025 1.105 3.195 1.615 ;
        RECT 7.170 1.105 7.340 1.445 ;
        RECT 12.310 1.105 12.480 2.635 ;
        RECT 2.415 1.365 2.585 1.445 ;
        RECT 2.415 1.445 2.585 1.695 ;
        RECT 2.585 1.445 3.025 1.615 ;
        RECT 3.455 1.445 4.145 1.615 ;
        RECT 5.665 1.445 5.960 1.615 ;
        RECT 7.080 1.445 7.410 1.615 ;
        RECT 10.885 1.445 11.055 1.785 ;
        RECT 11.745 1.445 12.310 1.615 ;
        RECT 14.705 1.445 14.875 1.785 ;
        RECT 15.585 1.445 15.915 1.615 ;
        RECT 3.975 1.615 4.145 2.295 ;
        RECT 5.790 1.615 5.960 1.785 ;
        RECT 15.655 1.615 15.825 2.975 ;
        RECT 0.175 1.785 0.605 1.955 ;
        RECT 1.555 1.785 2.245 1.955 ;
        RECT 5.720 1.785 6.050 1.955 ;
        RECT 7.170 1.785 7.340 2.465 ;
        RECT 10.795 1.785 11.125 1.955 ;
        RECT 13.685 1.785 14.015 1.955 ;
        RECT 14.635 1.785 14.965 1.955 ;
        RECT 0.175 1.955 0.345 3.485 ;
        RECT 2.075 1.955 2.245 2.295 ;
        RECT 5.790 1.955 5.960 2.975 ;
        RECT 2.245 2.125 2.675 2.295 ;
        RECT 3.455 2.125 3.975 2.295 ;
        RECT 9.345 2.125 9.765 2.295 ;
        RECT 2.505 2.295 2.675 4.840 ;
        RECT 3.455 2.295 3.625 4.840 ;
        RECT 2.075 2.465 2.245 3.145 ;
        RECT 7.080 2.465 7.410 2.635 ;
        RECT 6.740 2.805 6.910 3.145 ;
        RECT 1.465 3.145 1.795 3.315 ;
        RECT 2.005 3.145 2.335 3.315 ;
        RECT 6.670 3.145 7.000 3.315 ;
        RECT 11.540 3.145 13.045 3.315 ;
        RECT 15.585 3.145 15.915 3.315 ;
        RECT 1.555 3.315 1.725 3.995 ;
        RECT 6.740 3.315 6.910 3.655 ;
        RECT 15.655 3.315 15.825 3.655 ;
        RECT 0.175 3.485 0.605 3.655 ;
        RECT 0.605 3.485 0.775 4.840 ;
        RECT 10.455 3.485 11.405 3.655 ;
        RECT 11.405 3.485 11.575 4.840 ;
        RECT 6.220 3.825 6.740 3.995 ;
        RECT 6.740 3.825 6.910 4.840 ;
        RECT 0.175 3.830 0.345 5.015 ;
        RECT 1.125 3.830 1.295 5.015 ;
        RECT 2.075 3.830 2.245 5.015 ;
        RECT 3.025 3.830 3.195 5.015 ;
        RECT 3.975 3.830 4.145 5.015 ;
        RECT 5.790 3.830 5.960 5.015 ;
        RECT 7.170 3.830 7.340 5.015 ;
        RECT 7.690 3.830 7.860 5.015 ;
        RECT 10.455 3.830 10.625 5.015 ;
        RECT 12.310 3.830 12.480 5.015 ;
        RECT 13.735 3.830 13.905 5.015 ;
        RECT 14.705 3.830 14.875 5.015 ;
        RECT 15.655 3.830 15.825 5.015 ;
        RECT 0.000 5.015 16.560 5.185 ;
      LAYER mcon ;
        RECT 1.555 0.425 1.725 0.595 ;
        RECT 2.505 0.425 2.675 0.595 ;
        RECT 6.220 0.425 6.390 0.595 ;
        RECT 7.170 0.425 7.340 0.595 ;
        RECT 10.455 0.425 10.625 0.595 ;
        RECT 11.405 0.425 11.575 0.595 ;
        RECT 15.135 0.425 15.305 0.595 ;
        RECT 16.085 0.425 16.255 0.595 ;
        RECT 9.935 0.765 10.105 0.935 ;
        RECT 10.885 0.765 11.055 0.935 ;
        RECT 3.025 1.105 3.195 1.275 ;
        RECT 6.220 1.105 6.390 1.275 ;
        RECT 7.170 1.105 7.340 1.275 ;
        RECT 10.455 1.105 10.625 1.275 ;
        RECT 12.310 1.105 12.480 1.275 ;
        RECT 15.135 1.105 15.305 1.275 ;
        RECT 5.665 1.445 5.835 1.615 ;
        RECT 10.885 1.445 11.055 1.615 ;
        RECT 14.705 1.445 14.875 1.615 ;
        RECT 7.170 1.785 7.340 1.955 ;
        RECT 13.735 1.785 13.905 1.955 ;
        RECT 3.975 2.125 4.145 2.295 ;
        RECT 9.345 2.125 9.515 2.295 ;
        RECT 2.075 2.465 2.245 2.635 ;
        RECT 12.310 2.465 12.480 2.635 ;
        RECT 1.555 2.805 1.725 2.975 ;
        RECT 5.790 2.805 5.960 2.975 ;
        RECT 6.740 2.805 6.910 2.975 ;
        RECT 15.655 2.805 15.825 2.975 ;
        RECT 6.220 3.145 6.390 3.315 ;
        RECT 11.620 3.145 11.790 3.315 ;
        RECT 2.505 3.485 2.675 3.655 ;
        RECT 6.740 3.485 6.910 3.655 ;
        RECT 11.185 3.485 11.355 3.655 ;
        RECT 15.655 3.485 15.825 3.655 ;
        RECT 1.555 3.825 1.725 3.995 ;
        RECT 3.455 3.825 3.625 3.995 ;
      LAYER met1 ;
        RECT 1.495 0.395 1.785 0.440 ;
        RECT 2.445 0.395 2.735 0.625 ;
        RECT 6.160 0.395 6.450 0.440 ;
        RECT 7.110 0.395 7.400 0.625 ;
        RECT 10.395 0.395 10.685 0.440 ;
        RECT 11.345 0.395 11.635 0.625 ;
        RECT 15.075 0.395 15.365 0.440 ;
        RECT 16.025 0.395 16.315 0.625 ;
        RECT 1.495 0.440 2.445 0.580 ;
        RECT 6.160 0.440 7.110 0.580 ;
        RECT 10.395 0.440 11.345 0.580 ;
        RECT 15.075 0.440 16.025 0.580 ;
        RECT 1.495 0.580 1.785 0.625 ;
        RECT 6.160 0.580 6.450 0.625 ;
        RECT 10.395 0.580 10.685 0.625 ;
        RECT 15.075 0.580 15.365 0.625 ;
        RECT 9.875 0.735 10.165 0.780 ;
        RECT 10.825 0.735 11.115 0.965 ;
        RECT 9.875 0.780 10.825 0.920 ;
        RECT 9.875 0.920 10.165 0.965 ;
        RECT 2.965 1.075 3.255 1.120 ;
        RECT 6.160 1.075 6.450 1.305 ;
        RECT 7.110 1.075 7.400 1.120 ;
        RECT 10.395 1.075 10.685 1.305 ;
        RECT 12.250 1.075 12.540 1.120 ;
        RECT 15.075 1.075 15.365 1.305 ;
        RECT 2.965 1.120 6.160 1.260 ;
        RECT 7.110 1.120 10.395 1.260 ;
        RECT 12.250 1.120 15.075 1.260 ;
        RECT 2.965 1.260 3.255 1.305 ;
        RECT 7.110 1.260 7.400 1.305 ;
        RECT 12.250 1.260 12.540 1.305 ;
        RECT 5.605 1.415 5.895 1.460 ;
        RECT 10.825 1.415 11.115 1.460 ;
        RECT 14.645 1.415 14.935 1.645 ;
        RECT 5.605 1.460 14.645 1.600 ;
        RECT 5.605 1.600 5.895 1.645 ;
        RECT 10.825 1.600 11.115 1.645 ;
        RECT 7.110 1.755 7.400 1.800 ;
        RECT 13.675 1.755 13.965 1.985 ;
        RECT 7.110 1.800 13.675 1.940 ;
        RECT 7.110 1.940 7.400 1.985 ;
        RECT 3.915 2.095 4.205 2.140 ;
        RECT 9.285 2.095 9.575 2.325 ;
        RECT 3.915 2.140 9.285 2.280 ;
        RECT 3.915 2.280 4.205 2.325 ;
        RECT 2.015 2.435 2.305 2.480 ;
        RECT 12.250 2.435 12.540 2.665 ;
        RECT 2.015 2.480 12.250 2.620 ;
        RECT 2.015 2.620 2.305 2.665 ;
        RECT 1.495 2.775 1.785 2.820 ;
        RECT 5.730 2.775 6.020 3.005 ;
        RECT 6.680 2.775 6.970 2.820 ;
        RECT 15.595 2.775 15.885 3.005 ;
        RECT 1.495 2.820 5.730 2.960 ;
        RECT 6.680 2.820 15.595 2.960 ;
        RECT 1.495 2.960 1.785 3.005 ;
        RECT 6.680 2.960 6.970 3.005 ;
        RECT 6.160 3.115 6.450 3.160 ;
        RECT 11.560 3.115 11.850 3.345 ;
        RECT 6.160 3.160 11.560 3.300 ;
        RECT 6.160 3.300 6.450 3.345 ;
        RECT 2.445 3.455 2.735 3.500 ;
        RECT 6.680 3.455 6.970 3.685 ;
        RECT 11.125 3.455 11.415 3.500 ;
        RECT 15.595 3.455 15.885 3.685 ;
        RECT 2.445 3.500 6.680 3.640 ;
        RECT 11.125 3.500 15.595 3.640 ;
        RECT 2.445 3.640 2.735 3.685 ;
        RECT 11.125 3.640 11.415 3.685 ;
        RECT 1.495 3.795 1.785 3.840 ;
        RECT 3.395 3.795 3.685 4.025 ;
        RECT 1.495 3.840 3.395 3.980 ;
        RECT 1.495 3.980 1.785 4.025 ;
  END
END pa15t__dice_lat_1

MACRO pa15t__fill_1
  CLASS CORE SPACER ;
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
  CLASS CORE WELLTAP ;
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
