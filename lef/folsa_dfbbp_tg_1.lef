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
        RECT 5.585 1.105 5.915 1.275 ;
        RECT 5.665 1.275 5.835 1.445 ;
        RECT 5.545 1.445 5.955 1.615 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 11.065 0.765 11.935 0.935 ;
        RECT 11.415 0.935 11.585 1.105 ;
        RECT 11.065 1.105 11.935 1.275 ;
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
        RECT 13.485 0.265 13.655 2.115 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.366800 ;
    PORT
      LAYER li1 ;
        RECT 14.405 0.265 14.575 2.115 ;
    END
  END Q_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 15.180 0.085 ;
      RECT 0.635 0.085 0.805 0.595 ;
      RECT 3.825 0.085 3.995 0.595 ;
      RECT 5.665 0.085 5.835 0.595 ;
      RECT 11.415 0.085 11.585 0.595 ;
      RECT 13.945 0.085 14.115 0.595 ;
      RECT 0.175 0.265 0.345 0.595 ;
      RECT 1.095 0.265 1.265 0.765 ;
      RECT 1.785 0.265 1.955 0.595 ;
      RECT 2.245 0.265 2.415 2.115 ;
      RECT 2.705 0.265 2.875 1.275 ;
      RECT 3.365 0.265 3.535 0.765 ;
      RECT 4.745 0.265 4.915 0.765 ;
      RECT 6.585 0.265 6.755 0.765 ;
      RECT 7.965 0.265 8.135 1.275 ;
      RECT 8.425 0.265 8.595 1.445 ;
      RECT 8.885 0.265 9.055 0.425 ;
      RECT 10.495 0.265 10.665 0.765 ;
      RECT 12.335 0.265 12.505 0.765 ;
      RECT 8.885 0.425 9.825 0.595 ;
      RECT 10.155 0.425 10.325 1.095 ;
      RECT 9.655 0.595 9.825 1.955 ;
      RECT 1.095 0.765 1.955 0.935 ;
      RECT 3.175 0.765 3.535 0.935 ;
      RECT 3.705 0.765 3.875 1.105 ;
      RECT 4.745 0.765 5.145 0.935 ;
      RECT 6.355 0.765 6.755 0.935 ;
      RECT 7.565 0.765 7.735 1.445 ;
      RECT 9.315 0.765 9.485 1.095 ;
      RECT 10.495 0.765 10.895 0.935 ;
      RECT 12.105 0.765 13.275 0.935 ;
      RECT 14.745 0.865 14.915 1.955 ;
      RECT 1.445 0.935 1.615 1.445 ;
      RECT 1.785 0.935 1.955 0.965 ;
      RECT 3.175 0.935 3.345 1.445 ;
      RECT 4.975 0.935 5.145 1.445 ;
      RECT 6.355 0.935 6.525 1.445 ;
      RECT 10.725 0.935 10.895 1.445 ;
      RECT 12.105 0.935 12.275 1.445 ;
      RECT 13.105 0.935 13.275 1.955 ;
      RECT 4.405 1.025 4.575 1.355 ;
      RECT 3.625 1.105 3.955 1.275 ;
      RECT 8.885 1.105 9.055 2.115 ;
      RECT 12.595 1.105 12.925 1.275 ;
      RECT 6.925 1.240 7.095 1.955 ;
      RECT 12.675 1.275 12.845 1.615 ;
      RECT 1.095 1.445 1.615 1.615 ;
      RECT 1.785 1.445 1.955 2.115 ;
      RECT 3.175 1.445 3.765 1.615 ;
      RECT 4.975 1.445 5.375 1.615 ;
      RECT 6.125 1.445 6.525 1.615 ;
      RECT 7.565 1.445 8.595 1.615 ;
      RECT 10.725 1.445 11.125 1.615 ;
      RECT 11.875 1.445 12.275 1.615 ;
      RECT 1.095 1.615 1.265 2.115 ;
      RECT 3.365 1.615 3.535 2.115 ;
      RECT 5.205 1.615 5.375 2.115 ;
      RECT 6.125 1.615 6.295 2.115 ;
      RECT 8.425 1.615 8.595 2.115 ;
      RECT 10.955 1.615 11.125 2.115 ;
      RECT 11.875 1.615 12.045 2.115 ;
      RECT 0.175 1.785 0.345 2.115 ;
      RECT 0.635 1.785 0.805 2.295 ;
      RECT 2.705 1.785 2.875 2.115 ;
      RECT 3.825 1.785 3.995 2.295 ;
      RECT 4.745 1.785 4.915 2.295 ;
      RECT 5.665 1.785 5.835 2.295 ;
      RECT 6.585 1.785 6.755 2.295 ;
      RECT 7.965 1.785 8.135 2.115 ;
      RECT 10.495 1.785 10.665 2.295 ;
      RECT 11.415 1.785 11.585 2.295 ;
      RECT 12.335 1.785 12.505 2.295 ;
      RECT 13.945 1.785 14.115 2.295 ;
      RECT 0.000 2.295 15.180 2.465 ;
    LAYER met1 ;
      RECT 0.115 0.395 0.570 0.440 ;
      RECT 1.725 0.395 2.015 0.440 ;
      RECT 2.185 0.395 2.475 0.440 ;
      RECT 10.095 0.395 10.385 0.440 ;
      RECT 0.115 0.440 2.015 0.580 ;
      RECT 2.185 0.440 10.385 0.580 ;
      RECT 0.115 0.580 0.640 0.625 ;
      RECT 1.725 0.580 2.015 0.625 ;
      RECT 2.185 0.580 2.475 0.625 ;
      RECT 10.095 0.580 10.385 0.625 ;
      RECT 0.500 0.625 0.640 1.755 ;
      RECT 3.645 0.735 3.935 0.780 ;
      RECT 9.255 0.735 9.545 0.780 ;
      RECT 1.725 0.765 2.015 0.780 ;
      RECT 1.725 0.780 9.545 0.920 ;
      RECT 1.725 0.920 2.015 0.995 ;
      RECT 3.645 0.920 3.935 0.965 ;
      RECT 9.255 0.920 9.545 0.965 ;
      RECT 2.645 1.075 2.935 1.120 ;
      RECT 4.345 1.075 4.635 1.120 ;
      RECT 7.905 1.075 8.195 1.120 ;
      RECT 8.825 1.075 9.115 1.120 ;
      RECT 10.665 1.075 10.955 1.120 ;
      RECT 2.645 1.120 3.215 1.260 ;
      RECT 4.345 1.120 10.955 1.260 ;
      RECT 2.645 1.260 2.935 1.305 ;
      RECT 3.075 1.260 3.215 1.460 ;
      RECT 4.345 1.260 4.635 1.305 ;
      RECT 7.905 1.260 8.195 1.305 ;
      RECT 8.825 1.260 9.115 1.305 ;
      RECT 10.665 1.260 10.955 1.305 ;
      RECT 1.725 1.415 2.015 1.460 ;
      RECT 4.915 1.415 5.205 1.460 ;
      RECT 6.295 1.415 6.585 1.460 ;
      RECT 12.615 1.415 12.905 1.460 ;
      RECT 1.725 1.460 5.205 1.600 ;
      RECT 6.295 1.460 12.905 1.600 ;
      RECT 1.725 1.600 2.015 1.645 ;
      RECT 4.915 1.600 5.205 1.645 ;
      RECT 6.295 1.600 6.585 1.645 ;
      RECT 12.615 1.600 12.905 1.645 ;
      RECT 0.115 1.755 0.640 1.800 ;
      RECT 2.645 1.755 2.935 1.800 ;
      RECT 3.305 1.755 3.595 1.800 ;
      RECT 6.865 1.755 7.155 1.800 ;
      RECT 7.905 1.755 8.195 1.800 ;
      RECT 9.595 1.755 9.885 1.800 ;
      RECT 13.045 1.755 13.335 1.800 ;
      RECT 14.685 1.755 14.975 1.800 ;
      RECT 0.115 1.800 2.935 1.940 ;
      RECT 3.305 1.800 7.155 1.940 ;
      RECT 7.905 1.800 14.975 1.940 ;
      RECT 0.115 1.940 0.570 1.985 ;
      RECT 2.645 1.940 2.935 1.985 ;
      RECT 3.305 1.940 3.595 1.985 ;
      RECT 6.865 1.940 7.155 1.985 ;
      RECT 7.905 1.940 8.195 1.985 ;
      RECT 9.595 1.940 9.885 1.985 ;
      RECT 13.045 1.940 13.335 1.985 ;
      RECT 14.685 1.940 14.975 1.985 ;
  END
END folsa_dfbbp_tg_1

END LIBRARY
