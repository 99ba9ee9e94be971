# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_inv_8
  CLASS CORE ;
  FOREIGN op12_inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.980000 ;
    PORT
      LAYER li1 ;
        POLYGON 2.675 1.615 3.135 1.615 3.135 1.385 3.305 1.385 3.305 1.715 3.365 1.715 3.365 1.785 3.765 1.785 3.765 2.250 3.595 2.250 3.595 1.955 3.135 1.955 3.135 1.785 2.905 1.785 2.905 1.920 2.845 1.920 2.845 2.250 2.675 2.250 2.675 1.955 2.385 1.955 2.385 2.125 1.925 2.125 1.925 2.250 1.755 2.250 1.755 2.125 1.295 2.125 1.295 1.785 1.065 1.785 1.065 1.920 1.005 1.920 1.005 2.250 0.835 2.250 0.835 1.920 0.775 1.920 0.775 1.785 0.375 1.785 0.375 1.365 0.545 1.365 0.545 1.615 1.295 1.615 1.295 1.385 1.465 1.385 1.465 1.955 1.755 1.955 1.755 1.920 1.925 1.920 1.925 1.955 2.215 1.955 2.215 1.385 2.385 1.385 2.385 1.715 2.445 1.715 2.445 1.785 2.675 1.785 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.265 0.775 0.935 ;
        RECT 0.605 2.465 0.775 3.715 ;
        RECT 1.525 0.265 1.695 0.935 ;
        RECT 1.525 2.465 1.695 3.715 ;
        RECT 1.755 1.365 1.925 1.695 ;
        RECT 2.445 0.265 2.615 0.935 ;
        RECT 2.445 2.465 2.615 3.715 ;
        RECT 3.365 0.265 3.535 0.935 ;
        RECT 3.365 2.465 3.535 3.715 ;
      LAYER met1 ;
        POLYGON 1.725 2.405 1.725 2.480 2.415 2.480 2.415 2.405 2.645 2.405 2.645 2.480 3.335 2.480 3.335 2.405 3.565 2.405 3.565 2.695 3.335 2.695 3.335 2.620 2.645 2.620 2.645 2.695 2.415 2.695 2.415 2.620 1.725 2.620 1.725 2.695 1.495 2.695 1.495 2.620 0.805 2.620 0.805 2.695 0.575 2.695 0.575 2.405 0.805 2.405 0.805 2.480 1.495 2.480 1.495 2.405 1.540 2.405 1.540 1.460 1.725 1.460 1.725 1.385 1.770 1.385 1.770 1.120 1.725 1.120 1.725 0.995 1.495 0.995 1.495 0.920 0.805 0.920 0.805 0.995 0.575 0.995 0.575 0.705 0.805 0.705 0.805 0.780 1.495 0.780 1.495 0.705 1.725 0.705 1.725 0.780 2.415 0.780 2.415 0.705 2.645 0.705 2.645 0.780 3.335 0.780 3.335 0.705 3.565 0.705 3.565 0.995 3.335 0.995 3.335 0.920 2.645 0.920 2.645 0.995 2.415 0.995 2.415 0.920 1.910 0.920 1.910 1.385 1.955 1.385 1.955 1.675 1.725 1.675 1.725 1.800 1.680 1.800 1.680 2.405 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.920 4.140 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.920 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.145 0.085 0.000 0.085 0.000 -0.085 4.140 -0.085 4.140 0.085 3.995 0.085 3.995 0.935 3.795 0.935 3.795 0.265 3.825 0.265 3.825 0.085 3.075 0.085 3.075 0.935 2.905 0.935 2.905 0.085 2.155 0.085 2.155 0.935 1.985 0.935 1.985 0.085 1.235 0.085 1.235 0.935 1.065 0.935 1.065 0.085 0.315 0.085 0.315 0.265 0.345 0.265 0.345 0.935 0.145 0.935 ;
        POLYGON 0.345 2.705 0.345 3.715 0.315 3.715 0.315 3.995 0.145 3.995 0.145 2.705 ;
        POLYGON 3.075 2.705 3.075 3.995 3.825 3.995 3.825 3.715 3.795 3.715 3.795 2.705 3.995 2.705 3.995 3.995 4.140 3.995 4.140 4.165 0.000 4.165 0.000 3.995 2.905 3.995 2.905 2.705 ;
        RECT 1.065 2.705 1.235 3.995 ;
        RECT 1.985 2.705 2.155 3.995 ;
  END
END op12_inv_8

END LIBRARY
