# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_fa_1
  CLASS CORE ;
  FOREIGN op12_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        POLYGON 2.385 1.785 1.985 1.785 1.985 1.920 1.925 1.920 1.925 2.250 1.755 2.250 1.755 2.125 1.005 2.125 1.005 2.375 0.835 2.375 0.835 1.920 1.005 1.920 1.005 1.955 1.755 1.955 1.755 1.615 1.985 1.615 1.985 1.105 2.155 1.105 2.155 1.275 2.215 1.275 2.215 1.385 2.385 1.385 ;
        RECT 4.055 1.105 4.225 1.715 ;
      LAYER met1 ;
        POLYGON 4.025 1.045 4.255 1.045 4.255 1.335 4.025 1.335 4.025 1.260 2.185 1.260 2.185 1.335 1.955 1.335 1.955 1.045 2.185 1.045 2.185 1.120 4.025 1.120 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        POLYGON 1.295 2.635 1.295 2.465 3.135 2.465 3.135 1.385 3.305 1.385 3.305 2.635 1.465 2.635 1.465 2.805 0.375 2.805 0.375 1.365 0.545 1.365 0.545 2.635 ;
        POLYGON 5.435 1.920 5.605 1.920 5.605 2.295 4.515 2.295 4.515 1.920 4.685 1.920 4.685 2.125 5.435 2.125 ;
      LAYER met1 ;
        POLYGON 4.945 2.065 5.175 2.065 5.175 2.355 4.945 2.355 4.945 2.280 3.335 2.280 3.335 2.355 3.105 2.355 3.105 2.065 3.335 2.065 3.335 2.140 4.945 2.140 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        POLYGON 4.975 1.715 4.975 1.615 4.515 1.615 4.515 1.445 4.975 1.445 4.975 1.385 5.145 1.385 5.145 1.715 ;
        RECT 1.295 1.365 1.465 1.715 ;
        RECT 2.675 1.785 2.845 2.250 ;
      LAYER met1 ;
        POLYGON 2.645 1.800 2.645 1.725 2.690 1.725 2.690 1.460 3.750 1.460 3.750 1.800 4.440 1.800 4.440 1.675 4.485 1.675 4.485 1.385 4.715 1.385 4.715 1.675 4.670 1.675 4.670 1.940 3.610 1.940 3.610 1.600 2.920 1.600 2.920 1.725 2.875 1.725 2.875 2.015 2.645 2.015 2.645 1.940 1.540 1.940 1.540 1.800 1.495 1.800 1.495 1.675 1.265 1.675 1.265 1.385 1.495 1.385 1.495 1.460 1.680 1.460 1.680 1.800 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 6.525 1.105 6.525 2.465 6.755 2.465 6.755 3.715 6.585 3.715 6.585 2.705 6.525 2.705 6.525 2.635 6.355 2.635 6.355 0.935 6.585 0.935 6.585 0.265 6.755 0.265 6.755 1.105 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 7.445 1.695 7.275 1.695 7.275 1.275 7.505 1.275 7.505 0.935 7.475 0.935 7.475 0.265 7.675 0.265 7.675 1.445 7.445 1.445 ;
        POLYGON 7.475 3.715 7.475 2.705 7.505 2.705 7.505 2.465 7.675 2.465 7.675 3.715 ;
      LAYER met1 ;
        POLYGON 7.705 2.405 7.705 2.695 7.475 2.695 7.475 2.405 7.520 2.405 7.520 1.800 7.475 1.800 7.475 1.675 7.245 1.675 7.245 1.385 7.475 1.385 7.475 1.460 7.660 1.460 7.660 2.405 ;
    END
  END SUM
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 7.820 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.920 7.820 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.820 1.920 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.145 0.085 0.000 0.085 0.000 -0.085 7.820 -0.085 7.820 0.085 7.215 0.085 7.215 0.935 7.045 0.935 7.045 0.085 5.375 0.085 5.375 0.650 5.205 0.650 5.205 0.085 3.075 0.085 3.075 0.650 2.905 0.650 2.905 0.085 2.155 0.085 2.155 0.650 1.985 0.650 1.985 0.085 0.315 0.085 0.315 0.320 0.345 0.320 0.345 0.650 0.145 0.650 ;
        POLYGON 0.345 3.335 0.345 3.665 0.315 3.665 0.315 3.995 0.145 3.995 0.145 3.335 ;
        POLYGON 1.005 0.765 1.005 1.615 0.835 1.615 0.835 0.595 1.065 0.595 1.065 0.320 1.235 0.320 1.235 0.765 ;
        POLYGON 3.365 0.935 3.365 0.320 3.535 0.320 3.535 1.105 2.445 1.105 2.445 0.320 2.615 0.320 2.615 0.935 ;
        POLYGON 3.365 3.665 3.365 2.975 2.615 2.975 2.615 3.665 2.445 3.665 2.445 2.805 3.535 2.805 3.535 3.665 ;
        POLYGON 4.225 2.465 5.605 2.465 5.605 2.635 3.995 2.635 3.995 2.975 3.825 2.975 3.825 2.295 3.595 2.295 3.595 1.920 3.765 1.920 3.765 2.125 4.225 2.125 ;
        POLYGON 4.915 0.935 5.605 0.935 5.605 1.105 6.065 1.105 6.065 2.805 6.295 2.805 6.295 3.315 6.125 3.315 6.125 2.975 4.915 2.975 4.915 3.145 4.685 3.145 4.685 3.485 3.995 3.485 3.995 3.665 3.825 3.665 3.825 3.315 4.515 3.315 4.515 2.975 4.745 2.975 4.745 2.805 5.895 2.805 5.895 1.275 5.435 1.275 5.435 1.105 4.745 1.105 4.745 0.765 3.825 0.765 3.825 0.320 3.995 0.320 3.995 0.595 4.915 0.595 ;
        POLYGON 5.375 3.335 5.375 3.995 7.045 3.995 7.045 2.705 7.215 2.705 7.215 3.995 7.820 3.995 7.820 4.165 0.000 4.165 0.000 3.995 5.205 3.995 5.205 3.335 ;
        POLYGON 5.895 0.935 5.895 0.765 5.665 0.765 5.665 0.320 5.835 0.320 5.835 0.595 6.065 0.595 6.065 0.935 ;
        POLYGON 7.215 2.250 7.215 2.295 6.815 2.295 6.815 2.125 7.045 2.125 7.045 1.955 7.275 1.955 7.275 1.920 7.445 1.920 7.445 2.250 ;
        RECT 1.065 3.145 1.235 3.665 ;
        RECT 1.525 0.320 1.695 0.935 ;
        RECT 1.525 3.145 1.695 3.665 ;
        RECT 1.985 3.335 2.155 3.995 ;
        RECT 2.905 3.335 3.075 3.995 ;
        RECT 5.665 3.145 5.835 3.665 ;
        RECT 6.815 1.385 6.985 1.715 ;
      LAYER met1 ;
        POLYGON 0.530 1.940 0.530 2.480 2.370 2.480 2.370 2.820 3.795 2.820 3.795 2.745 4.025 2.745 4.025 3.035 3.795 3.035 3.795 2.960 2.230 2.960 2.230 2.620 1.220 2.620 1.220 3.085 1.265 3.085 1.265 3.375 1.035 3.375 1.035 3.085 1.080 3.085 1.080 2.620 0.390 2.620 0.390 1.800 0.760 1.800 0.760 1.675 0.805 1.675 0.805 1.385 1.035 1.385 1.035 1.675 0.990 1.675 0.990 1.940 ;
        POLYGON 1.770 3.500 5.590 3.500 5.590 3.375 5.635 3.375 5.635 3.085 5.865 3.085 5.865 3.375 5.820 3.375 5.820 3.640 1.540 3.640 1.540 3.375 1.495 3.375 1.495 3.085 1.725 3.085 1.725 3.375 1.770 3.375 ;
        POLYGON 6.050 2.620 5.635 2.620 5.635 2.695 5.405 2.695 5.405 2.405 5.635 2.405 5.635 2.480 5.910 2.480 5.910 1.460 6.785 1.460 6.785 1.385 7.015 1.385 7.015 1.675 6.785 1.675 6.785 1.600 6.050 1.600 ;
        POLYGON 6.095 0.705 6.095 0.995 5.865 0.995 5.865 0.705 5.820 0.705 5.820 0.580 1.770 0.580 1.770 0.705 1.725 0.705 1.725 0.995 1.495 0.995 1.495 0.705 1.540 0.705 1.540 0.440 6.050 0.440 6.050 0.705 ;
        POLYGON 6.370 2.960 6.370 3.085 6.325 3.085 6.325 3.375 6.095 3.375 6.095 3.085 6.140 3.085 6.140 2.820 6.830 2.820 6.830 2.355 6.785 2.355 6.785 2.065 7.015 2.065 7.015 2.355 6.970 2.355 6.970 2.960 ;
  END
END op12_fa_1

END LIBRARY
