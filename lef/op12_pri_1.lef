# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_pri_1
  CLASS CORE ;
  FOREIGN op12_pri_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN REQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.159000 ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.365 0.545 1.715 ;
    END
  END REQ
  PIN KILL_IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.406500 ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.920 1.005 2.375 ;
        RECT 2.215 1.385 2.385 1.715 ;
      LAYER met1 ;
        POLYGON 1.910 2.620 0.850 2.620 0.850 2.355 0.805 2.355 0.805 2.065 1.035 2.065 1.035 2.355 1.080 2.355 1.080 2.480 1.770 2.480 1.770 1.460 2.185 1.460 2.185 1.385 2.415 1.385 2.415 1.675 2.185 1.675 2.185 1.600 1.910 1.600 ;
    END
  END KILL_IN
  PIN GRANT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.695 2.635 1.695 2.705 1.725 2.705 1.725 3.715 1.525 3.715 1.525 2.805 1.295 2.805 1.295 1.445 1.465 1.445 1.465 2.635 ;
        RECT 1.985 0.265 2.155 0.935 ;
      LAYER met1 ;
        POLYGON 1.450 1.385 1.495 1.385 1.495 1.675 1.265 1.675 1.265 1.385 1.310 1.385 1.310 0.780 1.955 0.780 1.955 0.705 2.185 0.705 2.185 0.995 1.955 0.995 1.955 0.920 1.450 0.920 ;
    END
  END GRANT
  PIN KILL_OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.845 1.695 2.675 1.695 2.675 1.275 2.905 1.275 2.905 0.935 2.875 0.935 2.875 0.265 3.075 0.265 3.075 1.445 2.845 1.445 ;
        POLYGON 2.875 3.715 2.875 2.705 2.905 2.705 2.905 2.465 3.075 2.465 3.075 3.715 ;
      LAYER met1 ;
        POLYGON 3.105 2.405 3.105 2.695 2.875 2.695 2.875 2.405 2.920 2.405 2.920 1.800 2.875 1.800 2.875 1.675 2.645 1.675 2.645 1.385 2.875 1.385 2.875 1.460 3.060 1.460 3.060 2.405 ;
    END
  END KILL_OUT
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.920 3.220 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.920 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.145 0.085 0.000 0.085 0.000 -0.085 3.220 -0.085 3.220 0.085 2.615 0.085 2.615 0.935 2.445 0.935 2.445 0.085 1.695 0.085 1.695 0.265 1.725 0.265 1.725 0.935 1.525 0.935 1.525 0.085 1.235 0.085 1.235 0.650 1.035 0.650 1.035 0.320 1.065 0.320 1.065 0.085 0.315 0.085 0.315 0.320 0.345 0.320 0.345 0.650 0.145 0.650 ;
        POLYGON 0.775 3.315 0.345 3.315 0.345 3.725 0.145 3.725 0.145 3.055 0.345 3.055 0.345 3.145 0.775 3.145 ;
        POLYGON 1.065 3.995 1.065 3.725 1.035 3.725 1.035 3.055 1.235 3.055 1.235 3.995 ;
        POLYGON 1.235 0.935 1.235 1.105 1.925 1.105 1.925 1.955 2.675 1.955 2.675 1.920 2.845 1.920 2.845 2.250 2.675 2.250 2.675 2.125 2.155 2.125 2.155 3.315 1.985 3.315 1.985 2.295 1.925 2.295 1.925 2.250 1.755 2.250 1.755 1.275 1.065 1.275 1.065 1.105 0.605 1.105 0.605 0.320 0.775 0.320 0.775 0.935 ;
        POLYGON 2.615 2.705 2.615 3.995 3.220 3.995 3.220 4.165 0.000 4.165 0.000 3.995 2.445 3.995 2.445 2.705 ;
      LAYER met1 ;
        POLYGON 1.955 3.085 2.185 3.085 2.185 3.375 1.955 3.375 1.955 3.300 0.805 3.300 0.805 3.375 0.575 3.375 0.575 3.085 0.805 3.085 0.805 3.160 1.955 3.160 ;
  END
END op12_pri_1

END LIBRARY
