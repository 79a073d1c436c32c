# Written by folsa gen from cells/folsa_dfbbp_tg_1.sym and tech/row7t.template; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO folsa_dfbbp_tg_1
  CLASS CORE ;
  FOREIGN folsa_dfbbp_tg_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.260 BY 2.380 ;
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
        RECT 5.205 1.105 5.575 1.275 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 8.405 1.105 8.735 1.275 ;
    END
  END SET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.260 0.240 ;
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
        RECT -0.190 1.140 14.450 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 14.260 2.620 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.366800 ;
    PORT
      LAYER li1 ;
        RECT 10.515 0.265 10.685 1.105 ;
        RECT 10.515 1.105 10.895 1.275 ;
        RECT 10.515 1.275 10.685 2.115 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.366800 ;
    PORT
      LAYER li1 ;
        RECT 11.435 0.265 11.605 1.105 ;
        RECT 11.185 1.105 11.605 1.275 ;
        RECT 11.435 1.275 11.605 2.115 ;
    END
  END Q_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 14.260 0.085 ;
      RECT 0.635 0.085 0.805 0.595 ;
      RECT 3.675 0.085 3.845 0.595 ;
      RECT 5.325 0.085 5.495 0.595 ;
      RECT 8.485 0.085 8.655 0.595 ;
      RECT 10.975 0.085 11.145 0.595 ;
      RECT 0.175 0.265 0.345 0.595 ;
      RECT 1.095 0.265 1.265 0.765 ;
      RECT 1.765 0.265 1.935 0.595 ;
      RECT 2.225 0.265 2.395 2.115 ;
      RECT 2.685 0.265 2.855 1.275 ;
      RECT 3.215 0.265 3.385 0.765 ;
      RECT 4.405 0.265 4.575 0.765 ;
      RECT 6.245 0.265 6.415 0.765 ;
      RECT 7.565 0.265 7.735 0.765 ;
      RECT 9.405 0.265 9.575 0.765 ;
      RECT 12.685 0.265 12.855 1.615 ;
      RECT 13.145 0.265 13.315 2.115 ;
      RECT 13.605 0.265 13.775 0.345 ;
      RECT 13.605 0.345 14.145 0.515 ;
      RECT 6.585 0.425 6.755 1.095 ;
      RECT 7.225 0.425 7.395 1.570 ;
      RECT 13.605 0.515 13.775 0.595 ;
      RECT 13.975 0.515 14.145 0.610 ;
      RECT 1.095 0.765 1.595 0.935 ;
      RECT 3.025 0.765 3.385 0.935 ;
      RECT 3.555 0.765 3.725 1.105 ;
      RECT 4.405 0.765 4.805 0.935 ;
      RECT 6.015 0.765 6.415 0.935 ;
      RECT 7.565 0.765 7.965 0.935 ;
      RECT 9.175 0.765 10.345 0.935 ;
      RECT 13.605 0.765 13.775 1.105 ;
      RECT 11.775 0.865 11.945 1.785 ;
      RECT 12.255 0.865 12.425 1.615 ;
      RECT 1.425 0.935 1.595 1.445 ;
      RECT 3.025 0.935 3.195 1.445 ;
      RECT 4.635 0.935 4.805 1.445 ;
      RECT 6.015 0.935 6.185 1.445 ;
      RECT 7.795 0.935 7.965 1.445 ;
      RECT 9.175 0.935 9.345 1.445 ;
      RECT 10.175 0.935 10.345 1.955 ;
      RECT 4.065 1.025 4.235 1.355 ;
      RECT 1.765 1.105 1.935 2.115 ;
      RECT 3.475 1.105 3.805 1.275 ;
      RECT 9.665 1.105 9.995 1.275 ;
      RECT 13.525 1.105 13.855 1.275 ;
      RECT 9.745 1.275 9.915 1.955 ;
      RECT 1.095 1.445 1.595 1.615 ;
      RECT 3.025 1.445 3.615 1.615 ;
      RECT 4.635 1.445 5.035 1.615 ;
      RECT 5.785 1.445 6.185 1.615 ;
      RECT 7.795 1.445 8.195 1.615 ;
      RECT 8.945 1.445 9.345 1.615 ;
      RECT 13.605 1.445 13.775 2.115 ;
      RECT 1.095 1.615 1.265 2.115 ;
      RECT 3.215 1.615 3.385 2.115 ;
      RECT 4.865 1.615 5.035 2.115 ;
      RECT 5.785 1.615 5.955 2.115 ;
      RECT 8.025 1.615 8.195 2.115 ;
      RECT 8.945 1.615 9.115 2.115 ;
      RECT 0.175 1.785 0.345 2.115 ;
      RECT 0.635 1.785 0.805 2.295 ;
      RECT 2.685 1.785 2.855 2.115 ;
      RECT 3.675 1.785 3.845 2.295 ;
      RECT 4.405 1.785 4.575 2.295 ;
      RECT 5.325 1.785 5.495 2.295 ;
      RECT 6.245 1.785 6.415 2.295 ;
      RECT 7.565 1.785 7.735 2.295 ;
      RECT 8.485 1.785 8.655 2.295 ;
      RECT 9.405 1.785 9.575 2.295 ;
      RECT 10.975 1.785 11.145 2.295 ;
      RECT 11.775 1.785 12.855 1.955 ;
      RECT 12.685 1.955 12.855 2.115 ;
      RECT 0.000 2.295 14.260 2.465 ;
    LAYER met1 ;
      RECT 13.945 0.380 14.175 0.670 ;
      RECT 0.115 0.395 0.405 0.440 ;
      RECT 1.705 0.395 1.995 0.440 ;
      RECT 2.165 0.395 2.455 0.440 ;
      RECT 6.525 0.395 6.815 0.440 ;
      RECT 7.165 0.395 7.455 0.440 ;
      RECT 13.085 0.395 13.375 0.440 ;
      RECT 0.115 0.440 1.995 0.580 ;
      RECT 2.165 0.440 6.815 0.580 ;
      RECT 7.165 0.440 13.375 0.580 ;
      RECT 0.115 0.580 0.405 0.625 ;
      RECT 1.705 0.580 1.995 0.625 ;
      RECT 2.165 0.580 2.455 0.625 ;
      RECT 6.525 0.580 6.815 0.625 ;
      RECT 7.165 0.580 7.455 0.625 ;
      RECT 13.085 0.580 13.375 0.625 ;
      RECT 0.190 0.625 0.330 1.755 ;
      RECT 13.990 0.670 14.130 1.800 ;
      RECT 13.575 0.705 13.805 0.780 ;
      RECT 1.035 0.735 1.325 0.780 ;
      RECT 3.495 0.735 3.785 0.780 ;
      RECT 1.035 0.780 13.805 0.920 ;
      RECT 1.035 0.920 1.325 0.965 ;
      RECT 3.495 0.920 3.785 0.965 ;
      RECT 13.575 0.920 13.805 0.995 ;
      RECT 1.705 1.075 1.995 1.120 ;
      RECT 2.625 1.075 2.915 1.120 ;
      RECT 4.005 1.075 4.295 1.120 ;
      RECT 7.735 1.075 8.025 1.120 ;
      RECT 1.705 1.120 3.195 1.260 ;
      RECT 4.005 1.120 12.840 1.260 ;
      RECT 1.705 1.260 1.995 1.305 ;
      RECT 2.625 1.260 2.915 1.305 ;
      RECT 3.055 1.260 3.195 1.800 ;
      RECT 4.005 1.260 4.295 1.305 ;
      RECT 7.735 1.260 8.025 1.305 ;
      RECT 12.700 1.260 12.840 1.415 ;
      RECT 3.385 1.415 3.675 1.460 ;
      RECT 12.195 1.415 12.485 1.460 ;
      RECT 12.625 1.415 12.915 1.460 ;
      RECT 13.545 1.415 13.835 1.460 ;
      RECT 3.385 1.460 12.485 1.600 ;
      RECT 12.625 1.460 13.835 1.600 ;
      RECT 3.385 1.600 3.675 1.645 ;
      RECT 12.195 1.600 12.485 1.645 ;
      RECT 12.625 1.600 12.915 1.645 ;
      RECT 13.545 1.600 13.835 1.645 ;
      RECT 0.115 1.755 0.405 1.800 ;
      RECT 2.625 1.755 2.915 1.800 ;
      RECT 4.805 1.755 5.095 1.800 ;
      RECT 5.725 1.755 6.015 1.800 ;
      RECT 9.685 1.755 9.975 1.800 ;
      RECT 10.115 1.755 10.405 1.800 ;
      RECT 11.715 1.755 12.005 1.800 ;
      RECT 0.115 1.800 2.915 1.940 ;
      RECT 3.055 1.800 5.095 1.940 ;
      RECT 5.725 1.800 9.975 1.940 ;
      RECT 10.115 1.800 14.130 1.940 ;
      RECT 0.115 1.940 0.405 1.985 ;
      RECT 2.625 1.940 2.915 1.985 ;
      RECT 4.805 1.940 5.095 1.985 ;
      RECT 5.725 1.940 6.015 1.985 ;
      RECT 9.685 1.940 9.975 1.985 ;
      RECT 10.115 1.940 10.405 1.985 ;
      RECT 11.715 1.940 12.005 1.985 ;
  END
END folsa_dfbbp_tg_1

END LIBRARY
