# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_a21oi_1
  CLASS CORE ;
  FOREIGN op12_a21oi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.920 1.005 2.375 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.365 0.545 1.715 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.295 1.365 1.465 1.715 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.005 1.105 1.005 1.615 0.835 1.615 0.835 0.935 1.065 0.935 1.065 0.265 1.235 0.265 1.235 1.105 ;
        POLYGON 1.695 2.295 1.695 3.715 1.495 3.715 1.495 2.705 1.525 2.705 1.525 2.465 1.295 2.465 1.295 2.045 1.465 2.045 1.465 2.295 ;
      LAYER met1 ;
        POLYGON 1.080 1.800 1.450 1.800 1.450 2.065 1.495 2.065 1.495 2.355 1.265 2.355 1.265 2.065 1.220 2.065 1.220 1.940 0.850 1.940 0.850 1.675 0.805 1.675 0.805 1.385 1.035 1.385 1.035 1.675 1.080 1.675 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.920 1.840 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.920 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.145 0.085 0.000 0.085 0.000 -0.085 1.840 -0.085 1.840 0.085 1.695 0.085 1.695 0.935 1.495 0.935 1.495 0.265 1.525 0.265 1.525 0.085 0.315 0.085 0.315 0.265 0.345 0.265 0.345 0.935 0.145 0.935 ;
        POLYGON 0.775 2.705 0.775 3.995 1.840 3.995 1.840 4.165 0.000 4.165 0.000 3.995 0.605 3.995 0.605 2.705 ;
        RECT 0.145 2.705 0.345 3.715 ;
        RECT 1.065 2.705 1.235 3.715 ;
      LAYER met1 ;
        POLYGON 1.035 2.745 1.265 2.745 1.265 3.035 1.035 3.035 1.035 2.960 0.345 2.960 0.345 3.035 0.115 3.035 0.115 2.745 0.345 2.745 0.345 2.820 1.035 2.820 ;
  END
END op12_a21oi_1

END LIBRARY
