# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_ha_1
  CLASS CORE ;
  FOREIGN op12_ha_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.285000 ;
    PORT
      LAYER li1 ;
        POLYGON 1.465 2.465 2.215 2.465 2.215 1.385 2.385 1.385 2.385 2.635 1.295 2.635 1.295 2.465 0.835 2.465 0.835 1.920 1.005 1.920 1.005 2.250 1.065 2.250 1.065 2.295 1.465 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.285000 ;
    PORT
      LAYER li1 ;
        POLYGON 1.755 1.955 1.755 1.920 1.925 1.920 1.925 2.250 1.755 2.250 1.755 2.125 1.295 2.125 1.295 1.445 0.545 1.445 0.545 1.715 0.375 1.715 0.375 1.275 1.465 1.275 1.465 1.955 ;
    END
  END B
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 4.455 2.295 4.455 3.715 4.255 3.715 4.255 2.705 4.285 2.705 4.285 2.465 4.055 2.465 4.055 2.045 4.225 2.045 4.225 2.295 ;
        RECT 4.255 0.265 4.455 0.935 ;
      LAYER met1 ;
        POLYGON 4.255 2.280 4.255 2.355 4.025 2.355 4.025 2.065 4.255 2.065 4.255 1.940 4.300 1.940 4.300 0.995 4.255 0.995 4.255 0.705 4.485 0.705 4.485 0.995 4.440 0.995 4.440 2.280 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 3.305 2.635 3.535 2.635 3.535 2.705 3.565 2.705 3.565 3.715 3.365 3.715 3.365 2.805 3.135 2.805 3.135 1.445 3.365 1.445 3.365 0.265 3.565 0.265 3.565 0.935 3.535 0.935 3.535 1.615 3.305 1.615 ;
        RECT 1.755 1.365 1.925 1.695 ;
      LAYER met1 ;
        POLYGON 3.105 2.140 3.105 2.065 3.335 2.065 3.335 2.355 3.105 2.355 3.105 2.280 1.770 2.280 1.770 1.675 1.725 1.675 1.725 1.385 1.955 1.385 1.955 1.675 1.910 1.675 1.910 2.140 ;
    END
  END SUM
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.920 4.600 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 1.920 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.145 0.085 0.000 0.085 0.000 -0.085 4.600 -0.085 4.600 0.085 3.995 0.085 3.995 0.935 3.825 0.935 3.825 0.085 2.155 0.085 2.155 0.650 1.985 0.650 1.985 0.085 0.315 0.085 0.315 0.320 0.345 0.320 0.345 0.650 0.145 0.650 ;
        POLYGON 0.345 3.055 0.345 3.725 0.315 3.725 0.315 3.995 3.825 3.995 3.825 2.705 3.995 2.705 3.995 3.995 4.600 3.995 4.600 4.165 0.000 4.165 0.000 3.995 0.145 3.995 0.145 3.055 ;
        POLYGON 0.775 2.635 0.775 3.315 0.605 3.315 0.605 2.805 0.375 2.805 0.375 2.125 0.545 2.125 0.545 2.635 ;
        POLYGON 1.005 0.765 1.005 0.935 0.835 0.935 0.835 0.595 1.035 0.595 1.035 0.320 1.235 0.320 1.235 0.765 ;
        POLYGON 1.235 3.145 1.235 3.725 1.035 3.725 1.035 3.055 1.065 3.055 1.065 2.975 1.525 2.975 1.525 2.805 1.695 2.805 1.695 3.145 ;
        POLYGON 1.725 3.335 1.725 3.665 1.695 3.665 1.695 3.995 1.525 3.995 1.525 3.335 ;
        POLYGON 2.445 0.320 2.615 0.320 2.615 1.105 1.525 1.105 1.525 0.320 1.725 0.320 1.725 0.650 1.695 0.650 1.695 0.935 2.445 0.935 ;
        POLYGON 2.615 2.975 2.615 3.145 2.155 3.145 2.155 3.665 1.985 3.665 1.985 2.975 2.445 2.975 2.445 2.805 2.675 2.805 2.675 1.445 2.845 1.445 2.845 2.975 ;
        POLYGON 2.875 3.665 2.875 3.335 2.905 3.335 2.905 3.145 3.075 3.145 3.075 3.665 ;
        POLYGON 2.905 0.935 2.905 0.650 2.875 0.650 2.875 0.320 3.075 0.320 3.075 0.935 ;
        POLYGON 4.055 1.715 4.055 1.445 3.825 1.445 3.825 1.105 3.995 1.105 3.995 1.275 4.225 1.275 4.225 1.715 ;
        RECT 2.445 3.335 2.615 3.995 ;
        RECT 3.595 1.920 3.765 2.295 ;
      LAYER met1 ;
        POLYGON 0.620 1.940 0.620 2.065 0.575 2.065 0.575 2.355 0.345 2.355 0.345 2.065 0.390 2.065 0.390 1.800 0.850 1.800 0.850 0.995 0.805 0.995 0.805 0.705 1.035 0.705 1.035 0.995 0.990 0.995 0.990 1.940 ;
        POLYGON 0.850 3.500 1.910 3.500 1.910 3.375 1.955 3.375 1.955 3.085 2.185 3.085 2.185 3.375 2.140 3.375 2.140 3.640 0.620 3.640 0.620 3.375 0.575 3.375 0.575 3.085 0.805 3.085 0.805 3.375 0.850 3.375 ;
        POLYGON 1.450 2.480 2.600 2.480 2.600 2.820 3.610 2.820 3.610 2.355 3.565 2.355 3.565 2.065 3.795 2.065 3.795 2.355 3.750 2.355 3.750 2.960 3.150 2.960 3.150 3.085 3.105 3.085 3.105 3.375 2.875 3.375 2.875 3.085 2.830 3.085 2.830 2.960 2.460 2.960 2.460 2.620 1.770 2.620 1.770 2.745 1.725 2.745 1.725 3.035 1.495 3.035 1.495 2.745 1.450 2.745 1.450 2.620 1.310 2.620 1.310 0.780 2.875 0.780 2.875 0.705 3.105 0.705 3.105 0.995 2.875 0.995 2.875 0.920 1.450 0.920 ;
        POLYGON 3.520 1.600 2.875 1.600 2.875 1.675 2.645 1.675 2.645 1.385 2.875 1.385 2.875 1.460 3.380 1.460 3.380 1.120 3.795 1.120 3.795 1.045 4.025 1.045 4.025 1.335 3.795 1.335 3.795 1.260 3.520 1.260 ;
  END
END op12_ha_1

END LIBRARY
