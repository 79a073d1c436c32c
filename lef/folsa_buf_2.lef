# Written by folsa gen from cells/folsa_buf_2.sym and tech/row7t.template; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO folsa_buf_2
  CLASS CORE ;
  FOREIGN folsa_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE folsa7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 0.485 0.765 0.775 1.030 ;
        RECT 0.485 1.030 0.655 1.195 ;
    END
  END A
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
        RECT -0.190 1.140 2.490 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.403000 ;
    PORT
      LAYER li1 ;
        RECT 1.295 0.330 1.465 0.495 ;
        RECT 1.295 0.495 1.575 0.660 ;
        RECT 1.405 0.660 1.575 1.105 ;
        RECT 1.405 1.105 1.695 1.275 ;
        RECT 1.405 1.275 1.575 1.915 ;
        RECT 1.215 1.915 1.575 2.085 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.835 0.085 1.005 0.595 ;
      RECT 1.755 0.085 1.925 0.595 ;
      RECT 0.145 0.265 0.545 0.595 ;
      RECT 0.145 0.595 0.315 1.365 ;
      RECT 1.065 0.865 1.235 1.365 ;
      RECT 0.145 1.365 1.235 1.535 ;
      RECT 1.755 1.495 1.925 2.295 ;
      RECT 0.375 1.535 0.545 1.915 ;
      RECT 0.835 1.835 1.005 2.295 ;
      RECT 0.295 1.915 0.625 2.085 ;
      RECT 0.000 2.295 2.300 2.465 ;
  END
END folsa_buf_2

END LIBRARY
