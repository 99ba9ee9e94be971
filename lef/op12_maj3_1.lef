# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_maj3_1
  CLASS CORE ;
  FOREIGN op12_maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        POLYGON 2.445 1.715 2.445 1.445 1.695 1.445 1.695 1.715 1.525 1.715 1.525 1.275 2.615 1.275 2.615 1.715 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        POLYGON 1.695 2.635 1.525 2.635 1.525 2.465 1.065 2.465 1.065 1.920 1.235 1.920 1.235 2.250 1.295 2.250 1.295 2.295 1.695 2.295 ;
        POLYGON 2.615 2.465 2.615 2.635 2.445 2.635 2.445 2.295 2.845 2.295 2.845 2.250 2.905 2.250 2.905 1.920 3.075 1.920 3.075 2.465 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.920 2.155 2.375 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.315 0.935 0.315 2.800 0.545 2.800 0.545 3.810 0.375 3.810 0.375 2.975 0.145 2.975 0.145 0.595 0.375 0.595 0.375 0.265 0.545 0.265 0.545 0.935 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.920 3.680 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.920 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 0.085 0.000 -0.085 3.680 -0.085 3.680 0.085 2.845 0.085 2.845 0.935 2.675 0.935 2.675 0.085 1.005 0.085 1.005 0.935 0.835 0.935 0.835 0.085 ;
        POLYGON 0.605 2.635 0.605 1.105 1.235 1.105 1.235 1.275 0.835 1.275 0.835 1.385 0.775 1.385 0.775 2.635 ;
        POLYGON 1.525 0.935 1.525 0.765 1.755 0.765 1.755 0.265 1.925 0.265 1.925 0.935 ;
        POLYGON 1.755 3.810 1.755 3.315 1.295 3.315 1.295 3.145 1.755 3.145 1.755 2.800 1.925 2.800 1.925 3.810 ;
        POLYGON 2.845 2.800 2.845 3.995 3.680 3.995 3.680 4.165 0.000 4.165 0.000 3.995 2.675 3.995 2.675 2.800 ;
        RECT 0.835 2.800 1.005 3.995 ;
        RECT 2.215 0.265 2.385 0.935 ;
        RECT 2.215 2.800 2.385 3.810 ;
        RECT 3.135 0.265 3.305 0.935 ;
        RECT 3.135 2.800 3.305 3.810 ;
      LAYER met1 ;
        POLYGON 1.265 1.260 1.265 1.335 1.035 1.335 1.035 1.045 1.265 1.045 1.265 1.120 1.450 1.120 1.450 0.995 1.495 0.995 1.495 0.705 1.725 0.705 1.725 0.995 1.680 0.995 1.680 1.260 ;
        POLYGON 1.495 3.375 1.265 3.375 1.265 3.300 1.080 3.300 1.080 2.620 0.805 2.620 0.805 2.695 0.575 2.695 0.575 2.405 0.805 2.405 0.805 2.480 1.220 2.480 1.220 2.960 1.265 2.960 1.265 3.085 1.495 3.085 ;
        POLYGON 2.415 2.405 2.645 2.405 2.645 2.695 2.415 2.695 2.415 2.620 1.725 2.620 1.725 2.695 1.495 2.695 1.495 2.405 1.725 2.405 1.725 2.480 2.415 2.480 ;
        POLYGON 3.105 0.705 3.335 0.705 3.335 0.995 3.105 0.995 3.105 0.920 2.415 0.920 2.415 0.995 2.185 0.995 2.185 0.705 2.415 0.705 2.415 0.780 3.105 0.780 ;
        POLYGON 3.105 3.085 3.335 3.085 3.335 3.375 3.105 3.375 3.105 3.300 2.415 3.300 2.415 3.375 2.185 3.375 2.185 3.085 2.415 3.085 2.415 3.160 3.105 3.160 ;
  END
END op12_maj3_1

END LIBRARY
