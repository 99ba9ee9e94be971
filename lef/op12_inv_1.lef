# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_inv_1
  CLASS CORE ;
  FOREIGN op12_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.365 0.545 1.715 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.775 2.125 0.775 3.715 0.605 3.715 0.605 2.465 0.545 2.465 0.545 2.375 0.375 2.375 0.375 1.955 0.835 1.955 0.835 1.105 0.605 1.105 0.605 0.265 0.775 0.265 0.775 0.935 1.005 0.935 1.005 2.125 ;
    END
  END Y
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
        POLYGON 0.145 0.085 0.000 0.085 0.000 -0.085 1.380 -0.085 1.380 0.085 0.315 0.085 0.315 0.265 0.345 0.265 0.345 0.935 0.145 0.935 ;
        POLYGON 0.345 2.705 0.345 3.715 0.315 3.715 0.315 3.995 1.380 3.995 1.380 4.165 0.000 4.165 0.000 3.995 0.145 3.995 0.145 2.705 ;
  END
END op12_inv_1

END LIBRARY
