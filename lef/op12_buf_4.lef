# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_buf_4
  CLASS CORE ;
  FOREIGN op12_buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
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
        POLYGON 1.695 0.935 1.465 0.935 1.465 2.805 1.695 2.805 1.695 2.975 1.235 2.975 1.235 3.715 1.065 3.715 1.065 2.635 1.295 2.635 1.295 0.935 1.065 0.935 1.065 0.265 1.235 0.265 1.235 0.765 1.695 0.765 ;
        RECT 2.445 0.265 2.615 0.935 ;
        RECT 2.445 2.705 2.615 3.715 ;
      LAYER met1 ;
        POLYGON 2.415 0.705 2.645 0.705 2.645 0.995 2.415 0.995 2.415 0.920 1.725 0.920 1.725 0.995 1.495 0.995 1.495 0.705 1.725 0.705 1.725 0.780 2.415 0.780 ;
        POLYGON 2.415 2.745 2.645 2.745 2.645 3.035 2.415 3.035 2.415 2.960 1.725 2.960 1.725 3.035 1.495 3.035 1.495 2.745 1.725 2.745 1.725 2.820 2.415 2.820 ;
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
        POLYGON 0.000 0.085 0.000 -0.085 3.220 -0.085 3.220 0.085 3.075 0.085 3.075 0.935 2.875 0.935 2.875 0.265 2.905 0.265 2.905 0.085 2.155 0.085 2.155 0.935 1.985 0.935 1.985 0.085 0.775 0.085 0.775 0.935 0.605 0.935 0.605 0.085 ;
        POLYGON 0.315 2.465 0.315 2.705 0.345 2.705 0.345 3.715 0.145 3.715 0.145 2.295 0.775 2.295 0.775 2.250 0.835 2.250 0.835 1.105 1.005 1.105 1.005 2.465 ;
        POLYGON 0.775 2.705 0.775 3.995 1.985 3.995 1.985 2.705 2.155 2.705 2.155 3.995 2.905 3.995 2.905 3.715 2.875 3.715 2.875 2.705 3.075 2.705 3.075 3.995 3.220 3.995 3.220 4.165 0.000 4.165 0.000 3.995 0.605 3.995 0.605 2.705 ;
        POLYGON 1.755 2.250 1.755 1.615 2.215 1.615 2.215 1.385 2.385 1.385 2.385 1.715 2.445 1.715 2.445 1.785 2.845 1.785 2.845 2.250 2.675 2.250 2.675 1.955 2.215 1.955 2.215 1.785 1.985 1.785 1.985 1.920 1.925 1.920 1.925 2.250 ;
        RECT 0.145 0.265 0.345 0.935 ;
      LAYER met1 ;
        POLYGON 0.390 1.120 0.805 1.120 0.805 1.045 1.035 1.045 1.035 1.335 0.805 1.335 0.805 1.260 0.160 1.260 0.160 0.995 0.115 0.995 0.115 0.705 0.345 0.705 0.345 0.995 0.390 0.995 ;
        POLYGON 1.725 1.725 1.955 1.725 1.955 2.015 1.725 2.015 1.725 1.940 1.035 1.940 1.035 2.015 0.805 2.015 0.805 1.725 1.035 1.725 1.035 1.800 1.725 1.800 ;
  END
END op12_buf_4

END LIBRARY
