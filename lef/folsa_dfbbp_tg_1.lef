# Written by folsa gen from cells/folsa_dfbbp_tg_1.sym and tech/row7t.template; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO folsa_dfbbp_tg_1
  CLASS CORE ;
  FOREIGN folsa_dfbbp_tg_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.640 BY 2.380 ;
  SYMMETRY X Y ;
  SITE folsa7t ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.410 2.155 1.740 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.265 1.025 0.435 1.105 ;
        RECT 0.145 1.105 0.435 1.275 ;
        RECT 0.265 1.275 0.435 1.355 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.105 6.605 1.275 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 9.345 1.105 9.825 1.275 ;
    END
  END SET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 15.640 0.240 ;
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
        RECT -0.190 1.140 15.830 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 15.640 2.620 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.366800 ;
    PORT
      LAYER li1 ;
        RECT 11.645 0.265 11.815 2.115 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.366800 ;
    PORT
      LAYER li1 ;
        RECT 12.565 0.265 12.735 2.115 ;
    END
  END Q_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 15.640 0.085 ;
      RECT 1.065 0.085 1.235 0.595 ;
      RECT 4.745 0.085 4.915 0.595 ;
      RECT 6.355 0.085 6.525 0.595 ;
      RECT 9.575 0.085 9.745 0.595 ;
      RECT 12.105 0.085 12.275 0.595 ;
      RECT 0.605 0.265 0.775 2.115 ;
      RECT 1.525 0.265 1.695 0.720 ;
      RECT 2.445 0.265 2.615 0.595 ;
      RECT 2.905 0.265 3.075 2.115 ;
      RECT 3.365 0.265 3.535 1.275 ;
      RECT 4.285 0.265 4.455 1.490 ;
      RECT 5.435 0.265 5.605 0.765 ;
      RECT 7.275 0.265 7.445 0.765 ;
      RECT 8.655 0.265 8.825 0.765 ;
      RECT 10.495 0.265 10.665 0.765 ;
      RECT 13.945 0.265 14.115 1.615 ;
      RECT 14.405 0.265 14.575 2.115 ;
      RECT 14.865 0.265 15.035 0.345 ;
      RECT 14.865 0.345 15.465 0.515 ;
      RECT 7.735 0.425 7.905 0.970 ;
      RECT 8.195 0.425 8.365 1.740 ;
      RECT 14.865 0.515 15.035 0.595 ;
      RECT 15.295 0.515 15.465 0.595 ;
      RECT 1.985 0.640 2.155 0.720 ;
      RECT 3.825 0.640 3.995 0.970 ;
      RECT 1.525 0.720 2.155 0.890 ;
      RECT 5.435 0.765 5.835 0.935 ;
      RECT 7.045 0.765 7.445 0.935 ;
      RECT 8.655 0.765 9.055 0.935 ;
      RECT 10.265 0.765 11.435 0.935 ;
      RECT 14.865 0.765 15.375 0.935 ;
      RECT 1.525 0.890 1.695 2.115 ;
      RECT 1.985 0.890 2.155 0.970 ;
      RECT 5.665 0.935 5.835 1.445 ;
      RECT 7.045 0.935 7.215 1.445 ;
      RECT 8.885 0.935 9.055 1.445 ;
      RECT 10.265 0.935 10.435 1.445 ;
      RECT 11.265 0.935 11.435 1.955 ;
      RECT 15.205 0.935 15.375 1.355 ;
      RECT 5.085 1.025 5.255 1.355 ;
      RECT 13.010 1.025 13.180 1.785 ;
      RECT 13.515 1.025 13.685 1.615 ;
      RECT 2.445 1.105 2.615 2.115 ;
      RECT 10.755 1.105 11.085 1.275 ;
      RECT 10.835 1.275 11.005 1.955 ;
      RECT 3.825 1.410 3.995 1.490 ;
      RECT 5.665 1.445 6.065 1.615 ;
      RECT 6.815 1.445 7.215 1.615 ;
      RECT 8.885 1.445 9.285 1.615 ;
      RECT 10.035 1.445 10.435 1.615 ;
      RECT 14.865 1.445 15.035 2.115 ;
      RECT 3.825 1.490 4.455 1.660 ;
      RECT 5.895 1.615 6.065 2.115 ;
      RECT 6.815 1.615 6.985 2.115 ;
      RECT 9.115 1.615 9.285 2.115 ;
      RECT 10.035 1.615 10.205 2.115 ;
      RECT 3.825 1.660 3.995 1.740 ;
      RECT 4.285 1.660 4.455 2.115 ;
      RECT 1.065 1.785 1.235 2.295 ;
      RECT 3.365 1.785 3.535 2.115 ;
      RECT 4.745 1.785 4.915 2.295 ;
      RECT 5.435 1.785 5.605 2.295 ;
      RECT 6.355 1.785 6.525 2.295 ;
      RECT 7.275 1.785 7.445 2.295 ;
      RECT 8.655 1.785 8.825 2.295 ;
      RECT 9.575 1.785 9.745 2.295 ;
      RECT 10.495 1.785 10.665 2.295 ;
      RECT 12.105 1.785 12.275 2.295 ;
      RECT 13.010 1.785 14.115 1.955 ;
      RECT 13.945 1.955 14.115 2.115 ;
      RECT 0.000 2.295 15.640 2.465 ;
    LAYER met1 ;
      RECT 0.545 0.395 0.835 0.440 ;
      RECT 2.385 0.395 2.675 0.440 ;
      RECT 2.845 0.395 3.135 0.440 ;
      RECT 7.675 0.395 7.965 0.440 ;
      RECT 8.135 0.395 8.425 0.440 ;
      RECT 14.345 0.395 14.635 0.440 ;
      RECT 15.235 0.395 15.525 0.625 ;
      RECT 0.545 0.440 2.675 0.580 ;
      RECT 2.845 0.440 7.965 0.580 ;
      RECT 8.135 0.440 14.635 0.580 ;
      RECT 0.545 0.580 0.835 0.625 ;
      RECT 2.385 0.580 2.675 0.625 ;
      RECT 2.845 0.580 3.135 0.625 ;
      RECT 7.675 0.580 7.965 0.625 ;
      RECT 8.135 0.580 8.425 0.625 ;
      RECT 14.345 0.580 14.635 0.625 ;
      RECT 15.310 0.625 15.450 1.800 ;
      RECT 1.465 0.735 1.755 0.780 ;
      RECT 3.765 0.735 4.055 0.780 ;
      RECT 14.805 0.735 15.095 0.780 ;
      RECT 1.465 0.780 15.095 0.920 ;
      RECT 1.465 0.920 1.755 0.965 ;
      RECT 3.765 0.920 4.055 0.965 ;
      RECT 14.805 0.920 15.095 0.965 ;
      RECT 2.385 1.075 2.675 1.120 ;
      RECT 3.305 1.075 3.595 1.120 ;
      RECT 5.025 1.075 5.315 1.120 ;
      RECT 8.825 1.075 9.115 1.120 ;
      RECT 2.385 1.120 3.875 1.260 ;
      RECT 5.025 1.120 14.100 1.260 ;
      RECT 2.385 1.260 2.675 1.305 ;
      RECT 3.305 1.260 3.595 1.305 ;
      RECT 3.735 1.260 3.875 1.800 ;
      RECT 5.025 1.260 5.315 1.305 ;
      RECT 8.825 1.260 9.115 1.305 ;
      RECT 13.960 1.260 14.100 1.415 ;
      RECT 4.225 1.415 4.515 1.460 ;
      RECT 13.455 1.415 13.745 1.460 ;
      RECT 13.885 1.415 14.175 1.460 ;
      RECT 14.805 1.415 15.095 1.460 ;
      RECT 4.225 1.460 13.745 1.600 ;
      RECT 13.885 1.460 15.095 1.600 ;
      RECT 4.225 1.600 4.515 1.645 ;
      RECT 13.455 1.600 13.745 1.645 ;
      RECT 13.885 1.600 14.175 1.645 ;
      RECT 14.805 1.600 15.095 1.645 ;
      RECT 0.545 1.755 0.835 1.800 ;
      RECT 3.305 1.755 3.595 1.800 ;
      RECT 5.835 1.755 6.125 1.800 ;
      RECT 6.755 1.755 7.045 1.800 ;
      RECT 10.775 1.755 11.065 1.800 ;
      RECT 11.205 1.755 11.495 1.800 ;
      RECT 12.950 1.755 13.240 1.800 ;
      RECT 0.545 1.800 3.595 1.940 ;
      RECT 3.735 1.800 6.125 1.940 ;
      RECT 6.755 1.800 11.065 1.940 ;
      RECT 11.205 1.800 15.450 1.940 ;
      RECT 0.545 1.940 0.835 1.985 ;
      RECT 3.305 1.940 3.595 1.985 ;
      RECT 5.835 1.940 6.125 1.985 ;
      RECT 6.755 1.940 7.045 1.985 ;
      RECT 10.775 1.940 11.065 1.985 ;
      RECT 11.205 1.940 11.495 1.985 ;
      RECT 12.950 1.940 13.240 1.985 ;
  END
END folsa_dfbbp_tg_1

END LIBRARY
