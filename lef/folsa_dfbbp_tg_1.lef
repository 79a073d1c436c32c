# Written by folsa gen from cells/folsa_dfbbp_tg_1.sym and tech/row7t.template; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO folsa_dfbbp_tg_1
  CLASS CORE ;
  FOREIGN folsa_dfbbp_tg_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.180 BY 2.380 ;
  SYMMETRY X Y ;
  SITE folsa7t ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.035 1.105 1.365 1.275 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.025 0.775 1.355 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.105 6.145 1.275 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 8.885 1.105 9.365 1.275 ;
    END
  END SET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 15.180 0.240 ;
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
        RECT -0.190 1.140 15.370 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 15.180 2.620 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.366800 ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.265 11.355 2.115 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.366800 ;
    PORT
      LAYER li1 ;
        RECT 12.105 0.265 12.275 2.115 ;
    END
  END Q_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 15.180 0.085 ;
      RECT 0.835 0.085 1.005 0.595 ;
      RECT 4.285 0.085 4.455 0.595 ;
      RECT 5.895 0.085 6.065 0.595 ;
      RECT 9.115 0.085 9.285 0.595 ;
      RECT 11.645 0.085 11.815 0.595 ;
      RECT 0.375 0.265 0.545 0.595 ;
      RECT 1.295 0.265 1.465 0.765 ;
      RECT 1.985 0.265 2.155 0.595 ;
      RECT 2.445 0.265 2.615 2.115 ;
      RECT 2.905 0.265 3.075 1.275 ;
      RECT 3.825 0.265 3.995 1.490 ;
      RECT 4.975 0.265 5.145 0.765 ;
      RECT 6.815 0.265 6.985 0.765 ;
      RECT 8.195 0.265 8.365 0.765 ;
      RECT 10.035 0.265 10.205 0.765 ;
      RECT 13.485 0.265 13.655 1.615 ;
      RECT 13.945 0.265 14.115 2.115 ;
      RECT 14.405 0.265 14.575 0.345 ;
      RECT 14.405 0.345 15.005 0.515 ;
      RECT 7.275 0.425 7.445 0.970 ;
      RECT 7.735 0.425 7.905 1.740 ;
      RECT 14.405 0.515 14.575 0.595 ;
      RECT 14.835 0.515 15.005 0.595 ;
      RECT 3.365 0.640 3.535 0.970 ;
      RECT 1.295 0.765 1.805 0.935 ;
      RECT 4.975 0.765 5.375 0.935 ;
      RECT 6.585 0.765 6.985 0.935 ;
      RECT 8.195 0.765 8.595 0.935 ;
      RECT 9.805 0.765 10.975 0.935 ;
      RECT 14.405 0.765 14.915 0.935 ;
      RECT 1.635 0.935 1.805 1.445 ;
      RECT 5.205 0.935 5.375 1.445 ;
      RECT 6.585 0.935 6.755 1.445 ;
      RECT 8.425 0.935 8.595 1.445 ;
      RECT 9.805 0.935 9.975 1.445 ;
      RECT 10.805 0.935 10.975 1.955 ;
      RECT 14.745 0.935 14.915 1.355 ;
      RECT 4.625 1.025 4.795 1.355 ;
      RECT 12.550 1.025 12.720 1.785 ;
      RECT 13.055 1.025 13.225 1.615 ;
      RECT 1.985 1.105 2.155 2.115 ;
      RECT 10.295 1.105 10.625 1.275 ;
      RECT 10.375 1.275 10.545 1.955 ;
      RECT 3.365 1.410 3.535 1.490 ;
      RECT 1.295 1.445 1.805 1.615 ;
      RECT 5.205 1.445 5.605 1.615 ;
      RECT 6.355 1.445 6.755 1.615 ;
      RECT 8.425 1.445 8.825 1.615 ;
      RECT 9.575 1.445 9.975 1.615 ;
      RECT 14.405 1.445 14.575 2.115 ;
      RECT 3.365 1.490 3.995 1.660 ;
      RECT 1.295 1.615 1.465 2.115 ;
      RECT 5.435 1.615 5.605 2.115 ;
      RECT 6.355 1.615 6.525 2.115 ;
      RECT 8.655 1.615 8.825 2.115 ;
      RECT 9.575 1.615 9.745 2.115 ;
      RECT 3.365 1.660 3.535 1.740 ;
      RECT 3.825 1.660 3.995 2.115 ;
      RECT 0.375 1.785 0.545 2.115 ;
      RECT 0.835 1.785 1.005 2.295 ;
      RECT 2.905 1.785 3.075 2.115 ;
      RECT 4.285 1.785 4.455 2.295 ;
      RECT 4.975 1.785 5.145 2.295 ;
      RECT 5.895 1.785 6.065 2.295 ;
      RECT 6.815 1.785 6.985 2.295 ;
      RECT 8.195 1.785 8.365 2.295 ;
      RECT 9.115 1.785 9.285 2.295 ;
      RECT 10.035 1.785 10.205 2.295 ;
      RECT 11.645 1.785 11.815 2.295 ;
      RECT 12.550 1.785 13.655 1.955 ;
      RECT 13.485 1.955 13.655 2.115 ;
      RECT 0.000 2.295 15.180 2.465 ;
    LAYER met1 ;
      RECT 0.315 0.395 0.605 0.440 ;
      RECT 1.925 0.395 2.215 0.440 ;
      RECT 2.385 0.395 2.675 0.440 ;
      RECT 7.215 0.395 7.505 0.440 ;
      RECT 7.675 0.395 7.965 0.440 ;
      RECT 13.885 0.395 14.175 0.440 ;
      RECT 14.775 0.395 15.065 0.625 ;
      RECT 0.315 0.440 2.215 0.580 ;
      RECT 2.385 0.440 7.505 0.580 ;
      RECT 7.675 0.440 14.175 0.580 ;
      RECT 0.315 0.580 0.605 0.625 ;
      RECT 1.925 0.580 2.215 0.625 ;
      RECT 2.385 0.580 2.675 0.625 ;
      RECT 7.215 0.580 7.505 0.625 ;
      RECT 7.675 0.580 7.965 0.625 ;
      RECT 13.885 0.580 14.175 0.625 ;
      RECT 0.390 0.625 0.530 1.755 ;
      RECT 14.850 0.625 14.990 1.800 ;
      RECT 1.235 0.735 1.525 0.780 ;
      RECT 3.305 0.735 3.595 0.780 ;
      RECT 14.345 0.735 14.635 0.780 ;
      RECT 1.235 0.780 14.635 0.920 ;
      RECT 1.235 0.920 1.525 0.965 ;
      RECT 3.305 0.920 3.595 0.965 ;
      RECT 14.345 0.920 14.635 0.965 ;
      RECT 1.925 1.075 2.215 1.120 ;
      RECT 2.845 1.075 3.135 1.120 ;
      RECT 4.565 1.075 4.855 1.120 ;
      RECT 8.365 1.075 8.655 1.120 ;
      RECT 1.925 1.120 3.415 1.260 ;
      RECT 4.565 1.120 13.640 1.260 ;
      RECT 1.925 1.260 2.215 1.305 ;
      RECT 2.845 1.260 3.135 1.305 ;
      RECT 3.275 1.260 3.415 1.800 ;
      RECT 4.565 1.260 4.855 1.305 ;
      RECT 8.365 1.260 8.655 1.305 ;
      RECT 13.500 1.260 13.640 1.415 ;
      RECT 3.765 1.415 4.055 1.460 ;
      RECT 12.995 1.415 13.285 1.460 ;
      RECT 13.425 1.415 13.715 1.460 ;
      RECT 14.345 1.415 14.635 1.460 ;
      RECT 3.765 1.460 13.285 1.600 ;
      RECT 13.425 1.460 14.635 1.600 ;
      RECT 3.765 1.600 4.055 1.645 ;
      RECT 12.995 1.600 13.285 1.645 ;
      RECT 13.425 1.600 13.715 1.645 ;
      RECT 14.345 1.600 14.635 1.645 ;
      RECT 0.315 1.755 0.605 1.800 ;
      RECT 2.845 1.755 3.135 1.800 ;
      RECT 5.375 1.755 5.665 1.800 ;
      RECT 6.295 1.755 6.585 1.800 ;
      RECT 10.315 1.755 10.605 1.800 ;
      RECT 10.745 1.755 11.035 1.800 ;
      RECT 12.490 1.755 12.780 1.800 ;
      RECT 0.315 1.800 3.135 1.940 ;
      RECT 3.275 1.800 5.665 1.940 ;
      RECT 6.295 1.800 10.605 1.940 ;
      RECT 10.745 1.800 14.990 1.940 ;
      RECT 0.315 1.940 0.605 1.985 ;
      RECT 2.845 1.940 3.135 1.985 ;
      RECT 5.375 1.940 5.665 1.985 ;
      RECT 6.295 1.940 6.585 1.985 ;
      RECT 10.315 1.940 10.605 1.985 ;
      RECT 10.745 1.940 11.035 1.985 ;
      RECT 12.490 1.940 12.780 1.985 ;
  END
END folsa_dfbbp_tg_1

END LIBRARY
