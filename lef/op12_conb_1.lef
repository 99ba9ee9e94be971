# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_conb_1
  CLASS CORE ;
  FOREIGN op12_conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.005 2.465 1.005 3.760 0.835 3.760 0.835 2.635 0.605 2.635 0.605 1.385 0.775 1.385 0.775 2.465 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.065 2.250 1.065 0.765 1.005 0.765 1.005 0.650 0.835 0.650 0.835 0.255 1.235 0.255 1.235 2.250 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.920 1.840 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.920 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 0.085 0.000 -0.085 1.840 -0.085 1.840 0.085 0.545 0.085 0.545 0.650 0.375 0.650 0.375 0.085 ;
        POLYGON 1.465 3.430 1.465 3.995 1.840 3.995 1.840 4.165 0.000 4.165 0.000 3.995 1.295 3.995 1.295 3.430 ;
  END
END op12_conb_1

END LIBRARY
