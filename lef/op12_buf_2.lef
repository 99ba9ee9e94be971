# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_buf_2
  CLASS CORE ;
  FOREIGN op12_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.695 2.635 1.695 3.715 1.525 3.715 1.525 2.805 1.295 2.805 1.295 2.045 1.465 2.045 1.465 2.635 ;
        RECT 1.525 0.265 1.695 0.935 ;
      LAYER met1 ;
        POLYGON 1.450 1.600 1.450 2.065 1.495 2.065 1.495 2.355 1.265 2.355 1.265 2.065 1.310 2.065 1.310 1.460 1.540 1.460 1.540 0.995 1.495 0.995 1.495 0.705 1.725 0.705 1.725 0.995 1.680 0.995 1.680 1.600 ;
    END
  END X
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
        POLYGON 0.000 0.085 0.000 -0.085 2.300 -0.085 2.300 0.085 2.155 0.085 2.155 0.935 1.955 0.935 1.955 0.265 1.985 0.265 1.985 0.085 0.775 0.085 0.775 0.935 0.605 0.935 0.605 0.085 ;
        POLYGON 0.775 2.705 0.775 3.995 1.985 3.995 1.985 3.715 1.955 3.715 1.955 2.705 2.155 2.705 2.155 3.995 2.300 3.995 2.300 4.165 0.000 4.165 0.000 3.995 0.605 3.995 0.605 2.705 ;
        POLYGON 1.465 1.615 1.925 1.615 1.925 2.250 1.755 2.250 1.755 1.920 1.695 1.920 1.695 1.785 1.005 1.785 1.005 2.465 0.315 2.465 0.315 2.705 0.345 2.705 0.345 3.715 0.145 3.715 0.145 2.295 0.835 2.295 0.835 1.615 1.065 1.615 1.065 0.765 1.235 0.765 1.235 1.275 1.295 1.275 1.295 1.385 1.465 1.385 ;
        RECT 0.145 0.265 0.345 0.935 ;
      LAYER met1 ;
        POLYGON 1.035 0.705 1.265 0.705 1.265 0.995 1.035 0.995 1.035 0.920 0.345 0.920 0.345 0.995 0.115 0.995 0.115 0.705 0.345 0.705 0.345 0.780 1.035 0.780 ;
  END
END op12_buf_2

END LIBRARY
