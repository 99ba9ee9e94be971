# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_inv_4
  CLASS CORE ;
  FOREIGN op12_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        POLYGON 1.925 2.250 1.755 2.250 1.755 1.955 1.465 1.955 1.465 2.125 1.005 2.125 1.005 2.250 0.835 2.250 0.835 2.125 0.375 2.125 0.375 1.365 0.545 1.365 0.545 1.955 0.835 1.955 0.835 1.920 1.005 1.920 1.005 1.955 1.295 1.955 1.295 1.385 1.465 1.385 1.465 1.715 1.525 1.715 1.525 1.785 1.925 1.785 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.265 0.775 0.935 ;
        RECT 0.605 2.465 0.775 3.715 ;
        RECT 0.835 1.365 1.005 1.695 ;
        RECT 1.525 0.265 1.695 0.935 ;
        RECT 1.525 2.465 1.695 3.715 ;
      LAYER met1 ;
        POLYGON 1.495 0.705 1.725 0.705 1.725 0.995 1.495 0.995 1.495 0.920 0.990 0.920 0.990 1.385 1.035 1.385 1.035 1.675 0.990 1.675 0.990 2.480 1.495 2.480 1.495 2.405 1.725 2.405 1.725 2.695 1.495 2.695 1.495 2.620 0.805 2.620 0.805 2.695 0.575 2.695 0.575 2.405 0.805 2.405 0.805 2.280 0.850 2.280 0.850 1.675 0.805 1.675 0.805 1.385 0.850 1.385 0.850 1.120 0.805 1.120 0.805 0.995 0.575 0.995 0.575 0.705 0.805 0.705 0.805 0.780 1.495 0.780 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.920 2.300 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.920 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.145 0.085 0.000 0.085 0.000 -0.085 2.300 -0.085 2.300 0.085 2.155 0.085 2.155 0.935 1.955 0.935 1.955 0.265 1.985 0.265 1.985 0.085 1.235 0.085 1.235 0.935 1.065 0.935 1.065 0.085 0.315 0.085 0.315 0.265 0.345 0.265 0.345 0.935 0.145 0.935 ;
        POLYGON 0.345 2.705 0.345 3.715 0.315 3.715 0.315 3.995 0.145 3.995 0.145 2.705 ;
        POLYGON 1.235 2.705 1.235 3.995 1.985 3.995 1.985 3.715 1.955 3.715 1.955 2.705 2.155 2.705 2.155 3.995 2.300 3.995 2.300 4.165 0.000 4.165 0.000 3.995 1.065 3.995 1.065 2.705 ;
  END
END op12_inv_4

END LIBRARY
