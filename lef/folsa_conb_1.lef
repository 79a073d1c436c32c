# Written by folsa gen from cells/folsa_conb_1.sym and tech/row7t.template; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO folsa_conb_1
  CLASS CORE ;
  FOREIGN folsa_conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE folsa7t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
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
        RECT -0.190 1.140 2.030 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.117600 ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.770 0.545 1.785 ;
        RECT 0.145 1.785 0.545 1.955 ;
        RECT 0.375 1.955 0.545 2.100 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.117600 ;
    PORT
      LAYER li1 ;
        RECT 1.295 0.280 1.465 0.425 ;
        RECT 1.295 0.425 1.695 0.595 ;
        RECT 1.295 0.595 1.465 0.610 ;
    END
  END LO
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.835 0.085 1.005 0.610 ;
      RECT 0.375 0.280 0.545 0.845 ;
      RECT 0.295 0.845 0.625 1.015 ;
      RECT 1.215 0.845 1.545 1.015 ;
      RECT 1.295 1.015 1.465 2.100 ;
      RECT 0.835 1.770 1.005 2.295 ;
      RECT 0.000 2.295 1.840 2.465 ;
  END
END folsa_conb_1

END LIBRARY
