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
        POLYGON 1.235 1.615 0.775 1.615 0.775 1.715 0.605 1.715 0.605 1.365 0.775 1.365 0.775 1.445 1.235 1.445 ;
        RECT 1.985 1.445 2.155 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        POLYGON 1.695 2.295 1.235 2.295 1.235 2.375 1.065 2.375 1.065 1.965 1.235 1.965 1.235 2.125 1.695 2.125 ;
        RECT 2.445 1.385 2.615 1.955 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.365 1.695 1.715 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 3.535 1.105 3.535 2.975 3.305 2.975 3.305 3.810 3.135 3.810 3.135 2.800 3.365 2.800 3.365 1.615 3.075 1.615 3.075 1.695 2.905 1.695 2.905 1.365 3.075 1.365 3.075 1.275 3.135 1.275 3.135 0.265 3.305 0.265 3.305 1.105 ;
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
        POLYGON 1.005 2.800 1.005 3.995 2.675 3.995 2.675 2.800 2.845 2.800 2.845 3.995 3.680 3.995 3.680 4.165 0.000 4.165 0.000 3.995 0.835 3.995 0.835 2.800 ;
        POLYGON 2.385 0.935 1.755 0.935 1.755 0.265 1.925 0.265 1.925 0.765 2.385 0.765 ;
        POLYGON 2.615 2.635 2.385 2.635 2.385 2.975 1.925 2.975 1.925 3.810 1.755 3.810 1.755 2.800 1.925 2.800 1.925 2.805 2.215 2.805 2.215 2.465 2.445 2.465 2.445 2.125 2.905 2.125 2.905 1.965 3.075 1.965 3.075 2.295 2.615 2.295 ;
        RECT 0.375 0.265 0.545 0.935 ;
        RECT 0.375 2.800 0.545 3.810 ;
        RECT 1.295 0.265 1.465 0.935 ;
        RECT 1.295 2.800 1.465 3.810 ;
      LAYER met1 ;
        POLYGON 1.265 0.705 1.495 0.705 1.495 0.995 1.265 0.995 1.265 0.920 0.575 0.920 0.575 0.995 0.345 0.995 0.345 0.705 0.575 0.705 0.575 0.780 1.265 0.780 ;
        POLYGON 1.265 2.745 1.495 2.745 1.495 3.035 1.265 3.035 1.265 2.960 0.575 2.960 0.575 3.035 0.345 3.035 0.345 2.745 0.575 2.745 0.575 2.820 1.265 2.820 ;
        POLYGON 1.725 2.280 1.725 2.355 1.495 2.355 1.495 2.065 1.725 2.065 1.725 2.140 2.370 2.140 2.370 2.015 2.415 2.015 2.415 1.725 2.645 1.725 2.645 2.015 2.600 2.015 2.600 2.280 ;
        POLYGON 1.955 1.385 2.185 1.385 2.185 1.675 1.955 1.675 1.955 1.600 1.265 1.600 1.265 1.675 1.035 1.675 1.035 1.385 1.265 1.385 1.265 1.460 1.955 1.460 ;
        POLYGON 3.060 1.120 3.060 2.065 3.105 2.065 3.105 2.355 2.875 2.355 2.875 2.065 2.920 2.065 2.920 1.260 2.460 1.260 2.460 1.120 2.415 1.120 2.415 0.995 2.185 0.995 2.185 0.705 2.415 0.705 2.415 0.780 2.600 0.780 2.600 1.120 ;
  END
END op12_maj3_1

END LIBRARY
