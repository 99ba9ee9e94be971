# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_maj3_1
  CLASS CORE ;
  FOREIGN op12_maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        POLYGON 1.755 1.920 1.925 1.920 1.925 2.250 1.755 2.250 1.755 2.125 1.005 2.125 1.005 2.375 0.835 2.375 0.835 1.920 1.005 1.920 1.005 1.955 1.755 1.955 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        POLYGON 2.215 1.715 2.215 1.615 1.755 1.615 1.755 1.445 2.215 1.445 2.215 1.385 2.385 1.385 2.385 1.715 ;
        RECT 0.375 1.365 0.545 1.715 ;
      LAYER met1 ;
        POLYGON 0.620 1.800 1.680 1.800 1.680 1.675 1.725 1.675 1.725 1.385 1.955 1.385 1.955 1.675 1.910 1.675 1.910 1.940 0.390 1.940 0.390 1.675 0.345 1.675 0.345 1.385 0.575 1.385 0.575 1.675 0.620 1.675 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.295 1.365 1.465 1.715 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.845 1.695 2.675 1.695 2.675 1.275 2.905 1.275 2.905 0.935 2.875 0.935 2.875 0.265 3.075 0.265 3.075 1.445 2.845 1.445 ;
        POLYGON 2.875 3.715 2.875 2.705 2.905 2.705 2.905 2.465 3.075 2.465 3.075 3.715 ;
      LAYER met1 ;
        POLYGON 3.105 2.405 3.105 2.695 2.875 2.695 2.875 2.405 2.920 2.405 2.920 1.800 2.875 1.800 2.875 1.675 2.645 1.675 2.645 1.385 2.875 1.385 2.875 1.460 3.060 1.460 3.060 2.405 ;
    END
  END X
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
        POLYGON 0.000 0.085 0.000 -0.085 3.220 -0.085 3.220 0.085 2.615 0.085 2.615 0.935 2.445 0.935 2.445 0.085 0.775 0.085 0.775 0.935 0.605 0.935 0.605 0.085 ;
        POLYGON 0.775 2.705 0.775 3.995 2.445 3.995 2.445 2.705 2.615 2.705 2.615 3.995 3.220 3.995 3.220 4.165 0.000 4.165 0.000 3.995 0.605 3.995 0.605 2.705 ;
        POLYGON 1.525 0.935 1.525 0.265 1.695 0.265 1.695 0.765 1.925 0.765 1.925 0.935 ;
        POLYGON 1.695 2.805 1.695 3.715 1.525 3.715 1.525 2.635 1.755 2.635 1.755 2.465 1.925 2.465 1.925 2.805 ;
        POLYGON 2.215 2.295 2.215 2.125 2.675 2.125 2.675 1.920 2.845 1.920 2.845 2.295 ;
        RECT 0.145 0.265 0.345 0.935 ;
        RECT 0.145 2.705 0.345 3.715 ;
        RECT 1.065 0.265 1.235 0.935 ;
        RECT 1.065 2.705 1.235 3.715 ;
      LAYER met1 ;
        POLYGON 1.035 0.705 1.265 0.705 1.265 0.995 1.035 0.995 1.035 0.920 0.345 0.920 0.345 0.995 0.115 0.995 0.115 0.705 0.345 0.705 0.345 0.780 1.035 0.780 ;
        POLYGON 1.035 2.745 1.265 2.745 1.265 3.035 1.035 3.035 1.035 2.960 0.345 2.960 0.345 3.035 0.115 3.035 0.115 2.745 0.345 2.745 0.345 2.820 1.035 2.820 ;
        POLYGON 2.370 2.065 2.415 2.065 2.415 2.355 2.185 2.355 2.185 2.280 2.000 2.280 2.000 2.405 1.955 2.405 1.955 2.695 1.725 2.695 1.725 2.405 1.770 2.405 1.770 2.140 2.185 2.140 2.185 2.065 2.230 2.065 2.230 0.920 1.955 0.920 1.955 0.995 1.725 0.995 1.725 0.705 1.955 0.705 1.955 0.780 2.370 0.780 ;
  END
END op12_maj3_1

END LIBRARY
