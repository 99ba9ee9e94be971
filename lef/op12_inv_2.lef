# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_inv_2
  CLASS CORE ;
  FOREIGN op12_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        POLYGON 0.835 1.955 0.835 1.920 1.005 1.920 1.005 2.250 0.835 2.250 0.835 2.125 0.375 2.125 0.375 1.365 0.545 1.365 0.545 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.005 1.695 0.835 1.695 0.835 1.275 1.065 1.275 1.065 0.935 1.035 0.935 1.035 0.265 1.235 0.265 1.235 1.445 1.005 1.445 ;
        RECT 0.145 0.265 0.345 0.935 ;
        RECT 0.605 2.465 0.775 3.715 ;
      LAYER met1 ;
        POLYGON 0.805 2.620 0.805 2.695 0.575 2.695 0.575 2.405 0.805 2.405 0.805 2.280 0.850 2.280 0.850 1.675 0.805 1.675 0.805 1.385 1.035 1.385 1.035 1.675 0.990 1.675 0.990 2.620 ;
        POLYGON 1.035 0.705 1.265 0.705 1.265 0.995 1.035 0.995 1.035 0.920 0.345 0.920 0.345 0.995 0.115 0.995 0.115 0.705 0.345 0.705 0.345 0.780 1.035 0.780 ;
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
        POLYGON 0.000 0.085 0.000 -0.085 1.380 -0.085 1.380 0.085 0.775 0.085 0.775 0.935 0.605 0.935 0.605 0.085 ;
        POLYGON 0.345 2.705 0.345 3.715 0.315 3.715 0.315 3.995 0.145 3.995 0.145 2.705 ;
        POLYGON 1.035 3.715 1.035 2.705 1.235 2.705 1.235 3.995 1.380 3.995 1.380 4.165 0.000 4.165 0.000 3.995 1.065 3.995 1.065 3.715 ;
  END
END op12_inv_2

END LIBRARY
