# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_conb_1
  CLASS CORE ;
  FOREIGN op12_conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.775 2.635 0.775 3.665 0.605 3.665 0.605 2.805 0.375 2.805 0.375 1.385 0.545 1.385 0.545 2.635 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.005 0.935 1.005 2.375 0.835 2.375 0.835 1.105 0.605 1.105 0.605 0.320 0.775 0.320 0.775 0.935 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.920 1.380 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.920 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.145 0.085 0.000 0.085 0.000 -0.085 1.380 -0.085 1.380 0.085 0.315 0.085 0.315 0.320 0.345 0.320 0.345 0.650 0.145 0.650 ;
        POLYGON 1.035 3.665 1.035 3.335 1.235 3.335 1.235 3.995 1.380 3.995 1.380 4.165 0.000 4.165 0.000 3.995 1.065 3.995 1.065 3.665 ;
  END
END op12_conb_1

END LIBRARY
