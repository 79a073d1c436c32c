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
        RECT 0.085 1.105 0.575 1.275 ;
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
        RECT 5.325 1.275 5.495 1.445 ;
        RECT 5.205 1.445 5.615 1.615 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 10.505 0.765 11.375 0.935 ;
        RECT 10.855 0.935 11.025 1.105 ;
        RECT 10.505 1.105 11.375 1.275 ;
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
        RECT 12.885 0.265 13.055 0.765 ;
        RECT 12.885 0.765 13.195 0.935 ;
        RECT 12.885 0.935 13.055 1.105 ;
        RECT 12.885 1.105 13.195 1.275 ;
        RECT 12.885 1.275 13.055 1.445 ;
        RECT 12.885 1.445 13.195 1.615 ;
        RECT 12.885 1.615 13.055 2.115 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.366800 ;
    PORT
      LAYER li1 ;
        RECT 13.805 0.265 13.975 0.765 ;
        RECT 13.485 0.765 13.975 0.935 ;
        RECT 13.805 0.935 13.975 1.105 ;
        RECT 13.485 1.105 13.975 1.275 ;
        RECT 13.805 1.275 13.975 1.445 ;
        RECT 13.485 1.445 13.975 1.615 ;
        RECT 13.805 1.615 13.975 2.115 ;
    END
  END Q_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 14.720 0.085 ;
      RECT 0.635 0.085 0.805 0.595 ;
      RECT 3.675 0.085 3.845 0.595 ;
      RECT 5.325 0.085 5.495 0.595 ;
      RECT 10.855 0.085 11.025 0.595 ;
      RECT 13.345 0.085 13.515 0.595 ;
      RECT 0.175 0.265 0.345 0.595 ;
      RECT 1.095 0.265 1.265 0.765 ;
      RECT 1.765 0.265 1.935 0.595 ;
      RECT 2.225 0.265 2.395 2.115 ;
      RECT 2.685 0.265 2.855 1.275 ;
      RECT 3.215 0.265 3.385 0.765 ;
      RECT 4.405 0.265 4.575 0.765 ;
      RECT 6.245 0.265 6.415 0.765 ;
      RECT 7.565 0.265 7.735 1.275 ;
      RECT 8.025 0.265 8.195 1.445 ;
      RECT 8.485 0.265 8.655 0.345 ;
      RECT 9.935 0.265 10.105 0.765 ;
      RECT 11.775 0.265 11.945 0.765 ;
      RECT 8.485 0.345 9.425 0.515 ;
      RECT 9.595 0.425 9.765 1.095 ;
      RECT 8.485 0.515 8.655 0.595 ;
      RECT 9.255 0.515 9.425 1.955 ;
      RECT 1.095 0.765 1.935 0.935 ;
      RECT 3.025 0.765 3.385 0.935 ;
      RECT 3.555 0.765 3.725 1.105 ;
      RECT 4.405 0.765 4.805 0.935 ;
      RECT 6.015 0.765 6.415 0.935 ;
      RECT 7.225 0.765 7.395 1.445 ;
      RECT 8.915 0.765 9.085 1.095 ;
      RECT 9.935 0.765 10.335 0.935 ;
      RECT 11.545 0.765 12.715 0.935 ;
      RECT 14.145 0.865 14.315 1.955 ;
      RECT 1.425 0.935 1.595 1.445 ;
      RECT 1.765 0.935 1.935 0.965 ;
      RECT 3.025 0.935 3.195 1.445 ;
      RECT 4.635 0.935 4.805 1.445 ;
      RECT 6.015 0.935 6.185 1.445 ;
      RECT 10.165 0.935 10.335 1.445 ;
      RECT 11.545 0.935 11.715 1.445 ;
      RECT 12.545 0.935 12.715 1.955 ;
      RECT 4.065 1.025 4.235 1.355 ;
      RECT 3.475 1.105 3.805 1.275 ;
      RECT 8.485 1.105 8.655 2.115 ;
      RECT 12.035 1.105 12.365 1.275 ;
      RECT 6.585 1.240 6.755 1.955 ;
      RECT 12.115 1.275 12.285 1.615 ;
      RECT 1.095 1.445 1.595 1.615 ;
      RECT 1.765 1.445 1.935 2.115 ;
      RECT 3.025 1.445 3.615 1.615 ;
      RECT 4.635 1.445 5.035 1.615 ;
      RECT 5.785 1.445 6.185 1.615 ;
      RECT 7.225 1.445 8.195 1.615 ;
      RECT 10.165 1.445 10.565 1.615 ;
      RECT 11.315 1.445 11.715 1.615 ;
      RECT 1.095 1.615 1.265 2.115 ;
      RECT 3.215 1.615 3.385 2.115 ;
      RECT 4.865 1.615 5.035 2.115 ;
      RECT 5.785 1.615 5.955 2.115 ;
      RECT 8.025 1.615 8.195 2.115 ;
      RECT 10.395 1.615 10.565 2.115 ;
      RECT 11.315 1.615 11.485 2.115 ;
      RECT 0.175 1.785 0.345 2.115 ;
      RECT 0.635 1.785 0.805 2.295 ;
      RECT 2.685 1.785 2.855 2.115 ;
      RECT 3.675 1.785 3.845 2.295 ;
      RECT 4.405 1.785 4.575 2.295 ;
      RECT 5.325 1.785 5.495 2.295 ;
      RECT 6.245 1.785 6.415 2.295 ;
      RECT 7.565 1.785 7.735 2.115 ;
      RECT 9.935 1.785 10.105 2.295 ;
      RECT 10.855 1.785 11.025 2.295 ;
      RECT 11.775 1.785 11.945 2.295 ;
      RECT 13.345 1.785 13.515 2.295 ;
      RECT 0.000 2.295 14.720 2.465 ;
    LAYER met1 ;
      RECT 0.115 0.395 0.570 0.440 ;
      RECT 1.705 0.395 1.995 0.440 ;
      RECT 2.165 0.395 2.455 0.440 ;
      RECT 9.535 0.395 9.825 0.440 ;
      RECT 0.115 0.440 1.995 0.580 ;
      RECT 2.165 0.440 9.825 0.580 ;
      RECT 0.115 0.580 0.640 0.625 ;
      RECT 1.705 0.580 1.995 0.625 ;
      RECT 2.165 0.580 2.455 0.625 ;
      RECT 9.535 0.580 9.825 0.625 ;
      RECT 0.500 0.625 0.640 1.755 ;
      RECT 3.495 0.735 3.785 0.780 ;
      RECT 8.855 0.735 9.145 0.780 ;
      RECT 1.705 0.765 1.995 0.780 ;
      RECT 1.705 0.780 9.145 0.920 ;
      RECT 1.705 0.920 1.995 0.995 ;
      RECT 3.495 0.920 3.785 0.965 ;
      RECT 8.855 0.920 9.145 0.965 ;
      RECT 2.625 1.075 2.915 1.120 ;
      RECT 4.005 1.075 4.295 1.120 ;
      RECT 7.505 1.075 7.795 1.120 ;
      RECT 8.425 1.075 8.715 1.120 ;
      RECT 10.105 1.075 10.395 1.120 ;
      RECT 2.625 1.120 3.195 1.260 ;
      RECT 4.005 1.120 10.395 1.260 ;
      RECT 2.625 1.260 2.915 1.305 ;
      RECT 3.055 1.260 3.195 1.460 ;
      RECT 4.005 1.260 4.295 1.305 ;
      RECT 7.505 1.260 7.795 1.305 ;
      RECT 8.425 1.260 8.715 1.305 ;
      RECT 10.105 1.260 10.395 1.305 ;
      RECT 1.705 1.415 1.995 1.460 ;
      RECT 4.575 1.415 4.865 1.460 ;
      RECT 5.955 1.415 6.245 1.460 ;
      RECT 12.055 1.415 12.345 1.460 ;
      RECT 1.705 1.460 4.865 1.600 ;
      RECT 5.955 1.460 12.345 1.600 ;
      RECT 1.705 1.600 1.995 1.645 ;
      RECT 4.575 1.600 4.865 1.645 ;
      RECT 5.955 1.600 6.245 1.645 ;
      RECT 12.055 1.600 12.345 1.645 ;
      RECT 0.115 1.755 0.640 1.800 ;
      RECT 2.625 1.755 2.915 1.800 ;
      RECT 3.155 1.755 3.445 1.800 ;
      RECT 6.525 1.755 6.815 1.800 ;
      RECT 7.505 1.755 7.795 1.800 ;
      RECT 9.195 1.755 9.485 1.800 ;
      RECT 12.485 1.755 12.775 1.800 ;
      RECT 14.085 1.755 14.375 1.800 ;
      RECT 0.115 1.800 2.915 1.940 ;
      RECT 3.155 1.800 6.815 1.940 ;
      RECT 7.505 1.800 14.375 1.940 ;
      RECT 0.115 1.940 0.570 1.985 ;
      RECT 2.625 1.940 2.915 1.985 ;
      RECT 3.155 1.940 3.445 1.985 ;
      RECT 6.525 1.940 6.815 1.985 ;
      RECT 7.505 1.940 7.795 1.985 ;
      RECT 9.195 1.940 9.485 1.985 ;
      RECT 12.485 1.940 12.775 1.985 ;
      RECT 14.085 1.940 14.375 1.985 ;
  END
END folsa_dfbbp_tg_1

END LIBRARY
