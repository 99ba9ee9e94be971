# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_a21oi_1
  CLASS CORE ;
  FOREIGN op12_a21oi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.365 0.775 1.715 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.920 1.235 2.375 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.365 1.695 1.715 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.005 0.935 0.375 0.935 0.375 0.265 0.545 0.265 0.545 0.765 1.005 0.765 ;
        POLYGON 1.925 2.805 1.925 3.810 1.755 3.810 1.755 2.635 1.985 2.635 1.985 0.935 1.755 0.935 1.755 0.265 1.925 0.265 1.925 0.595 2.155 0.595 2.155 2.805 ;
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
        POLYGON 0.000 0.085 0.000 -0.085 2.300 -0.085 2.300 0.085 1.465 0.085 1.465 0.935 1.295 0.935 1.295 0.085 ;
        POLYGON 1.005 2.800 1.005 3.995 2.300 3.995 2.300 4.165 0.000 4.165 0.000 3.995 0.835 3.995 0.835 2.800 ;
        RECT 0.375 2.800 0.545 3.810 ;
        RECT 1.295 2.800 1.465 3.810 ;
      LAYER met1 ;
        POLYGON 1.265 2.745 1.495 2.745 1.495 3.035 1.265 3.035 1.265 2.960 0.575 2.960 0.575 3.035 0.345 3.035 0.345 2.745 0.575 2.745 0.575 2.820 1.265 2.820 ;
        POLYGON 1.955 0.705 2.185 0.705 2.185 0.995 1.955 0.995 1.955 0.920 1.035 0.920 1.035 0.995 0.805 0.995 0.805 0.705 1.035 0.705 1.035 0.780 1.955 0.780 ;
  END
END op12_a21oi_1

END LIBRARY
