# Written by folsa gen from cells/folsa_inv_1.sym and tech/row7t.template; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO folsa_inv_1
  CLASS CORE ;
  FOREIGN folsa_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE folsa7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.865 0.405 1.275 ;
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
        RECT -0.190 1.140 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.338000 ;
    PORT
      LAYER li1 ;
        RECT 0.815 0.330 0.985 0.410 ;
        RECT 0.815 0.410 1.235 1.575 ;
        RECT 0.735 1.575 1.235 1.745 ;
        RECT 0.815 1.745 1.235 1.915 ;
        RECT 0.735 1.915 1.235 2.085 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.395 0.085 0.565 0.660 ;
      RECT 0.395 1.495 0.565 2.295 ;
      RECT 0.000 2.295 1.380 2.465 ;
  END
END folsa_inv_1

END LIBRARY
