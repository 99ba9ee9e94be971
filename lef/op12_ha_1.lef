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
        RECT 0.835 1.920 1.005 2.375 ;
        RECT 1.755 1.920 1.925 2.295 ;
      LAYER met1 ;
        POLYGON 1.080 2.480 1.680 2.480 1.680 2.355 1.725 2.355 1.725 2.065 1.955 2.065 1.955 2.355 1.910 2.355 1.910 2.620 0.850 2.620 0.850 2.355 0.805 2.355 0.805 2.065 1.035 2.065 1.035 2.355 1.080 2.355 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.285000 ;
    PORT
      LAYER li1 ;
        POLYGON 2.215 1.385 2.385 1.385 2.385 1.715 2.215 1.715 2.215 1.615 0.545 1.615 0.545 1.715 0.375 1.715 0.375 1.365 0.545 1.365 0.545 1.445 2.215 1.445 ;
    END
  END B
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 4.455 3.810 4.255 3.810 4.255 2.800 4.225 2.800 4.225 2.635 4.055 2.635 4.055 2.045 4.225 2.045 4.225 2.375 4.285 2.375 4.285 2.465 4.455 2.465 ;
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
        RECT 2.215 2.045 2.385 2.375 ;
        RECT 3.365 0.265 3.565 0.935 ;
        RECT 3.365 2.800 3.565 3.810 ;
      LAYER met1 ;
        POLYGON 3.565 0.705 3.565 0.780 3.750 0.780 3.750 3.300 3.565 3.300 3.565 3.375 3.335 3.375 3.335 3.085 3.565 3.085 3.565 2.960 3.610 2.960 3.610 1.120 3.565 1.120 3.565 0.995 3.335 0.995 3.335 0.705 3.290 0.705 3.290 0.580 2.600 0.580 2.600 1.940 2.460 1.940 2.460 2.065 2.415 2.065 2.415 2.355 2.185 2.355 2.185 2.065 2.230 2.065 2.230 1.800 2.460 1.800 2.460 0.440 3.520 0.440 3.520 0.705 ;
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
        POLYGON 0.345 3.150 0.345 3.820 0.315 3.820 0.315 3.995 0.145 3.995 0.145 3.150 ;
        POLYGON 1.035 3.820 1.035 3.150 1.065 3.150 1.065 3.145 1.235 3.145 1.235 3.820 ;
        POLYGON 1.065 1.275 1.065 0.650 1.035 0.650 1.035 0.320 1.235 0.320 1.235 1.275 ;
        POLYGON 1.725 3.430 1.725 3.760 1.695 3.760 1.695 3.995 1.525 3.995 1.525 3.430 ;
        POLYGON 2.445 0.320 2.615 0.320 2.615 1.105 1.525 1.105 1.525 0.320 1.725 0.320 1.725 0.650 1.695 0.650 1.695 0.935 2.445 0.935 ;
        POLYGON 2.615 3.430 2.615 3.995 3.825 3.995 3.825 2.800 3.995 2.800 3.995 3.995 4.600 3.995 4.600 4.165 0.000 4.165 0.000 3.995 2.445 3.995 2.445 3.430 ;
        POLYGON 2.875 3.760 2.875 3.430 2.905 3.430 2.905 3.145 3.075 3.145 3.075 3.760 ;
        POLYGON 2.905 1.275 2.905 0.650 2.875 0.650 2.875 0.320 3.075 0.320 3.075 1.275 ;
        POLYGON 3.535 2.295 3.535 2.250 3.595 2.250 3.595 1.920 3.765 1.920 3.765 2.465 3.305 2.465 3.305 2.635 3.135 2.635 3.135 1.785 3.305 1.785 3.305 2.295 ;
        POLYGON 4.055 1.715 4.055 1.445 3.535 1.445 3.535 1.615 2.845 1.615 2.845 2.975 2.385 2.975 2.385 3.145 2.155 3.145 2.155 3.760 1.985 3.760 1.985 2.805 1.755 2.805 1.755 2.635 1.295 2.635 1.295 1.785 1.465 1.785 1.465 2.465 1.925 2.465 1.925 2.635 2.155 2.635 2.155 2.805 2.675 2.805 2.675 1.445 3.365 1.445 3.365 1.275 4.225 1.275 4.225 1.715 ;
      LAYER met1 ;
        POLYGON 1.310 1.460 1.450 1.460 1.450 1.725 1.495 1.725 1.495 2.015 1.265 2.015 1.265 1.725 1.220 1.725 1.220 1.600 1.080 1.600 1.080 1.335 1.035 1.335 1.035 1.045 1.265 1.045 1.265 1.335 1.310 1.335 ;
        POLYGON 3.105 3.085 3.105 3.375 2.875 3.375 2.875 3.300 1.265 3.300 1.265 3.375 1.035 3.375 1.035 3.085 1.265 3.085 1.265 3.160 2.875 3.160 2.875 3.085 2.920 3.085 2.920 2.480 3.105 2.480 3.105 2.405 3.335 2.405 3.335 2.695 3.105 2.695 3.105 2.820 3.060 2.820 3.060 3.085 ;
        POLYGON 3.335 2.015 3.105 2.015 3.105 1.940 2.920 1.940 2.920 1.335 2.875 1.335 2.875 1.045 3.105 1.045 3.105 1.335 3.060 1.335 3.060 1.600 3.105 1.600 3.105 1.725 3.335 1.725 ;
  END
END op12_ha_1

END LIBRARY
