# Written by folsa gen from cells/folsa_dfbbp_tg_1.sym and tech/row7t.template; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO folsa_dfbbp_tg_1
  CLASS CORE ;
  FOREIGN folsa_dfbbp_tg_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.720 BY 2.380 ;
  SYMMETRY X Y ;
  SITE folsa7t ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.105 1.235 1.275 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.405 1.025 0.575 1.105 ;
        RECT 0.145 1.105 0.575 1.275 ;
        RECT 0.405 1.275 0.575 1.355 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 5.615 1.105 5.945 1.275 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 8.730 1.105 9.060 1.275 ;
    END
  END SET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.720 0.240 ;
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
        RECT -0.190 1.140 14.910 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 14.720 2.620 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.366800 ;
    PORT
      LAYER li1 ;
        RECT 10.840 0.265 11.010 1.105 ;
        RECT 10.840 1.105 11.355 1.275 ;
        RECT 10.840 1.275 11.010 2.115 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.366800 ;
    PORT
      LAYER li1 ;
        RECT 11.760 0.265 11.930 1.105 ;
        RECT 11.645 1.105 11.930 1.275 ;
        RECT 11.760 1.275 11.930 2.115 ;
    END
  END Q_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 14.720 0.085 ;
      RECT 0.635 0.085 0.805 0.595 ;
      RECT 4.085 0.085 4.255 0.595 ;
      RECT 5.695 0.085 5.865 0.595 ;
      RECT 8.810 0.085 8.980 0.595 ;
      RECT 11.300 0.085 11.470 0.595 ;
      RECT 0.175 0.265 0.345 0.595 ;
      RECT 1.095 0.265 1.265 0.765 ;
      RECT 1.785 0.265 1.955 0.595 ;
      RECT 2.245 0.265 2.415 2.115 ;
      RECT 2.705 0.265 2.875 1.275 ;
      RECT 3.625 0.265 3.795 1.490 ;
      RECT 4.775 0.265 4.945 0.765 ;
      RECT 6.615 0.265 6.785 0.765 ;
      RECT 7.890 0.265 8.060 0.765 ;
      RECT 9.730 0.265 9.900 0.765 ;
      RECT 13.115 0.265 13.285 1.615 ;
      RECT 13.575 0.265 13.745 2.115 ;
      RECT 14.035 0.265 14.205 0.345 ;
      RECT 14.035 0.345 14.605 0.515 ;
      RECT 7.015 0.425 7.185 0.970 ;
      RECT 7.445 0.425 7.615 1.740 ;
      RECT 14.035 0.515 14.205 0.595 ;
      RECT 14.435 0.515 14.605 0.610 ;
      RECT 3.165 0.640 3.335 0.970 ;
      RECT 1.095 0.765 1.605 0.935 ;
      RECT 4.775 0.765 5.175 0.935 ;
      RECT 6.385 0.765 6.785 0.935 ;
      RECT 7.890 0.765 8.290 0.935 ;
      RECT 9.500 0.765 10.670 0.935 ;
      RECT 14.035 0.765 14.205 1.105 ;
      RECT 1.435 0.935 1.605 1.445 ;
      RECT 5.005 0.935 5.175 1.445 ;
      RECT 6.385 0.935 6.555 1.445 ;
      RECT 8.120 0.935 8.290 1.445 ;
      RECT 9.500 0.935 9.670 1.445 ;
      RECT 10.500 0.935 10.670 1.955 ;
      RECT 4.425 1.025 4.595 1.355 ;
      RECT 12.205 1.025 12.375 1.785 ;
      RECT 12.685 1.025 12.855 1.615 ;
      RECT 1.785 1.105 1.955 2.115 ;
      RECT 9.990 1.105 10.320 1.275 ;
      RECT 13.955 1.105 14.285 1.275 ;
      RECT 10.070 1.275 10.240 1.955 ;
      RECT 3.165 1.410 3.335 1.490 ;
      RECT 1.095 1.445 1.605 1.615 ;
      RECT 5.005 1.445 5.405 1.615 ;
      RECT 6.155 1.445 6.555 1.615 ;
      RECT 8.120 1.445 8.520 1.615 ;
      RECT 9.270 1.445 9.670 1.615 ;
      RECT 14.035 1.445 14.205 2.115 ;
      RECT 3.165 1.490 3.795 1.660 ;
      RECT 1.095 1.615 1.265 2.115 ;
      RECT 5.235 1.615 5.405 2.115 ;
      RECT 6.155 1.615 6.325 2.115 ;
      RECT 8.350 1.615 8.520 2.115 ;
      RECT 9.270 1.615 9.440 2.115 ;
      RECT 3.165 1.660 3.335 1.740 ;
      RECT 3.625 1.660 3.795 2.115 ;
      RECT 0.175 1.785 0.345 2.115 ;
      RECT 0.635 1.785 0.805 2.295 ;
      RECT 2.705 1.785 2.875 2.115 ;
      RECT 4.085 1.785 4.255 2.295 ;
      RECT 4.775 1.785 4.945 2.295 ;
      RECT 5.695 1.785 5.865 2.295 ;
      RECT 6.615 1.785 6.785 2.295 ;
      RECT 7.890 1.785 8.060 2.295 ;
      RECT 8.810 1.785 8.980 2.295 ;
      RECT 9.730 1.785 9.900 2.295 ;
      RECT 11.300 1.785 11.470 2.295 ;
      RECT 12.205 1.785 13.285 1.955 ;
      RECT 13.115 1.955 13.285 2.115 ;
      RECT 0.000 2.295 14.720 2.465 ;
    LAYER met1 ;
      RECT 14.405 0.380 14.635 0.670 ;
      RECT 0.115 0.395 0.405 0.440 ;
      RECT 1.725 0.395 2.015 0.440 ;
      RECT 2.185 0.395 2.475 0.440 ;
      RECT 6.955 0.395 7.245 0.440 ;
      RECT 7.385 0.395 7.675 0.440 ;
      RECT 13.515 0.395 13.805 0.440 ;
      RECT 0.115 0.440 2.015 0.580 ;
      RECT 2.185 0.440 7.245 0.580 ;
      RECT 7.385 0.440 13.805 0.580 ;
      RECT 0.115 0.580 0.405 0.625 ;
      RECT 1.725 0.580 2.015 0.625 ;
      RECT 2.185 0.580 2.475 0.625 ;
      RECT 6.955 0.580 7.245 0.625 ;
      RECT 7.385 0.580 7.675 0.625 ;
      RECT 13.515 0.580 13.805 0.625 ;
      RECT 0.190 0.625 0.330 1.755 ;
      RECT 14.450 0.670 14.590 1.800 ;
      RECT 1.035 0.735 1.325 0.780 ;
      RECT 3.105 0.735 3.395 0.780 ;
      RECT 13.975 0.735 14.265 0.780 ;
      RECT 1.035 0.780 14.265 0.920 ;
      RECT 1.035 0.920 1.325 0.965 ;
      RECT 3.105 0.920 3.395 0.965 ;
      RECT 13.975 0.920 14.265 0.965 ;
      RECT 1.725 1.075 2.015 1.120 ;
      RECT 2.645 1.075 2.935 1.120 ;
      RECT 4.365 1.075 4.655 1.120 ;
      RECT 8.060 1.075 8.350 1.120 ;
      RECT 1.725 1.120 3.215 1.260 ;
      RECT 4.365 1.120 13.270 1.260 ;
      RECT 1.725 1.260 2.015 1.305 ;
      RECT 2.645 1.260 2.935 1.305 ;
      RECT 3.075 1.260 3.215 1.800 ;
      RECT 4.365 1.260 4.655 1.305 ;
      RECT 8.060 1.260 8.350 1.305 ;
      RECT 13.130 1.260 13.270 1.415 ;
      RECT 3.565 1.415 3.855 1.460 ;
      RECT 12.625 1.415 12.915 1.460 ;
      RECT 13.055 1.415 13.345 1.460 ;
      RECT 13.975 1.415 14.265 1.460 ;
      RECT 3.565 1.460 12.915 1.600 ;
      RECT 13.055 1.460 14.265 1.600 ;
      RECT 3.565 1.600 3.855 1.645 ;
      RECT 12.625 1.600 12.915 1.645 ;
      RECT 13.055 1.600 13.345 1.645 ;
      RECT 13.975 1.600 14.265 1.645 ;
      RECT 0.115 1.755 0.405 1.800 ;
      RECT 2.645 1.755 2.935 1.800 ;
      RECT 5.175 1.755 5.465 1.800 ;
      RECT 6.095 1.755 6.385 1.800 ;
      RECT 10.010 1.755 10.300 1.800 ;
      RECT 10.440 1.755 10.730 1.800 ;
      RECT 12.145 1.755 12.435 1.800 ;
      RECT 0.115 1.800 2.935 1.940 ;
      RECT 3.075 1.800 5.465 1.940 ;
      RECT 6.095 1.800 10.300 1.940 ;
      RECT 10.440 1.800 14.590 1.940 ;
      RECT 0.115 1.940 0.405 1.985 ;
      RECT 2.645 1.940 2.935 1.985 ;
      RECT 5.175 1.940 5.465 1.985 ;
      RECT 6.095 1.940 6.385 1.985 ;
      RECT 10.010 1.940 10.300 1.985 ;
      RECT 10.440 1.940 10.730 1.985 ;
      RECT 12.145 1.940 12.435 1.985 ;
  END
END folsa_dfbbp_tg_1

END LIBRARY
