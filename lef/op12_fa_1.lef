# written by optal.views.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO op12_fa_1
  CLASS CORE ;
  FOREIGN op12_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 4.080 ;
  SYMMETRY X Y ;
  SITE op12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        POLYGON 2.615 1.785 2.215 1.785 2.215 1.920 2.155 1.920 2.155 2.250 1.985 2.250 1.985 2.125 1.235 2.125 1.235 2.375 1.065 2.375 1.065 1.920 1.235 1.920 1.235 1.955 1.985 1.955 1.985 1.615 2.215 1.615 2.215 1.105 2.385 1.105 2.385 1.275 2.445 1.275 2.445 1.385 2.615 1.385 ;
        RECT 4.285 1.105 4.455 1.715 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.504000 ;
    PORT
      LAYER li1 ;
        POLYGON 5.665 1.920 5.835 1.920 5.835 2.295 4.745 2.295 4.745 1.920 4.915 1.920 4.915 2.125 5.665 2.125 ;
        RECT 0.605 1.365 0.775 2.635 ;
        RECT 3.365 1.385 3.535 2.295 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        POLYGON 5.205 1.715 5.205 1.615 4.745 1.615 4.745 1.445 5.205 1.445 5.205 1.385 5.375 1.385 5.375 1.715 ;
        RECT 1.525 1.365 1.695 1.715 ;
        RECT 2.905 1.785 3.075 2.250 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 7.905 2.805 7.905 3.810 7.735 3.810 7.735 2.635 7.965 2.635 7.965 1.615 7.675 1.615 7.675 1.695 7.505 1.695 7.505 1.275 7.735 1.275 7.735 0.265 7.905 0.265 7.905 1.445 8.135 1.445 8.135 2.805 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 6.755 0.935 6.755 2.635 6.985 2.635 6.985 3.810 6.815 3.810 6.815 2.805 6.585 2.805 6.585 0.595 6.815 0.595 6.815 0.265 6.985 0.265 6.985 0.935 ;
    END
  END SUM
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 8.280 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.920 8.280 4.080 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 1.920 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 0.085 0.000 -0.085 8.280 -0.085 8.280 0.085 7.445 0.085 7.445 0.935 7.275 0.935 7.275 0.085 5.605 0.085 5.605 0.650 5.435 0.650 5.435 0.085 3.305 0.085 3.305 0.650 3.135 0.650 3.135 0.085 2.385 0.085 2.385 0.650 2.215 0.650 2.215 0.085 0.545 0.085 0.545 0.650 0.375 0.650 0.375 0.085 ;
        POLYGON 3.595 0.935 3.595 0.320 3.765 0.320 3.765 1.105 2.675 1.105 2.675 0.320 2.845 0.320 2.845 0.935 ;
        POLYGON 3.595 3.760 3.595 2.975 2.845 2.975 2.845 3.760 2.675 3.760 2.675 2.805 3.765 2.805 3.765 3.760 ;
        POLYGON 4.455 2.465 5.835 2.465 5.835 2.635 4.285 2.635 4.285 2.465 3.995 2.465 3.995 2.635 2.385 2.635 2.385 2.805 1.695 2.805 1.695 2.975 1.465 2.975 1.465 3.760 1.295 3.760 1.295 2.975 0.145 2.975 0.145 0.935 0.835 0.935 0.835 0.595 1.295 0.595 1.295 0.320 1.465 0.320 1.465 0.765 1.005 0.765 1.005 1.105 0.315 1.105 0.315 2.805 1.525 2.805 1.525 2.635 2.215 2.635 2.215 2.465 3.825 2.465 3.825 1.920 3.995 1.920 3.995 2.250 4.055 2.250 4.055 2.295 4.455 2.295 ;
        POLYGON 5.145 0.935 5.835 0.935 5.835 1.105 6.295 1.105 6.295 2.975 5.145 2.975 5.145 3.145 4.915 3.145 4.915 3.485 4.225 3.485 4.225 3.760 4.055 3.760 4.055 3.315 4.745 3.315 4.745 2.975 4.975 2.975 4.975 2.805 6.125 2.805 6.125 1.275 5.665 1.275 5.665 1.105 4.975 1.105 4.975 0.765 4.055 0.765 4.055 0.320 4.225 0.320 4.225 0.595 5.145 0.595 ;
        POLYGON 6.125 0.935 6.125 0.765 5.895 0.765 5.895 0.320 6.065 0.320 6.065 0.595 6.295 0.595 6.295 0.935 ;
        POLYGON 7.045 2.295 7.045 2.125 7.505 2.125 7.505 1.920 7.675 1.920 7.675 2.295 ;
        POLYGON 7.445 2.800 7.445 3.995 8.280 3.995 8.280 4.165 0.000 4.165 0.000 3.995 7.275 3.995 7.275 2.800 ;
        RECT 0.375 3.430 0.545 3.995 ;
        RECT 1.755 0.320 1.925 0.935 ;
        RECT 1.755 3.145 1.925 3.760 ;
        RECT 2.215 3.430 2.385 3.995 ;
        RECT 3.135 3.430 3.305 3.995 ;
        RECT 5.435 3.430 5.605 3.995 ;
        RECT 5.895 3.145 6.065 3.760 ;
        RECT 7.045 1.385 7.215 1.715 ;
      LAYER met1 ;
        POLYGON 1.770 1.800 2.875 1.800 2.875 1.725 2.920 1.725 2.920 1.460 3.980 1.460 3.980 1.800 4.670 1.800 4.670 1.675 4.715 1.675 4.715 1.385 4.945 1.385 4.945 1.675 4.900 1.675 4.900 1.940 3.840 1.940 3.840 1.600 3.150 1.600 3.150 1.725 3.105 1.725 3.105 2.015 2.875 2.015 2.875 1.940 1.540 1.940 1.540 1.675 1.495 1.675 1.495 1.385 1.725 1.385 1.725 1.675 1.770 1.675 ;
        POLYGON 4.255 1.045 4.485 1.045 4.485 1.335 4.255 1.335 4.255 1.260 2.415 1.260 2.415 1.335 2.185 1.335 2.185 1.045 2.415 1.045 2.415 1.120 4.255 1.120 ;
        POLYGON 5.175 2.065 5.405 2.065 5.405 2.355 5.175 2.355 5.175 2.280 3.565 2.280 3.565 2.355 3.520 2.355 3.520 2.620 0.805 2.620 0.805 2.695 0.575 2.695 0.575 2.405 0.805 2.405 0.805 2.480 3.290 2.480 3.290 2.355 3.335 2.355 3.335 2.065 3.565 2.065 3.565 2.140 5.175 2.140 ;
        POLYGON 5.865 2.620 5.865 2.695 5.635 2.695 5.635 2.405 5.865 2.405 5.865 2.480 6.970 2.480 6.970 2.355 7.015 2.355 7.015 2.065 7.245 2.065 7.245 2.355 7.200 2.355 7.200 2.620 ;
        POLYGON 5.865 3.085 6.095 3.085 6.095 3.375 5.865 3.375 5.865 3.300 1.955 3.300 1.955 3.375 1.725 3.375 1.725 3.085 1.955 3.085 1.955 3.160 5.865 3.160 ;
        POLYGON 6.325 0.705 6.325 0.995 6.095 0.995 6.095 0.705 6.050 0.705 6.050 0.580 2.000 0.580 2.000 0.705 1.955 0.705 1.955 0.995 1.725 0.995 1.725 0.705 1.770 0.705 1.770 0.440 6.280 0.440 6.280 0.705 ;
        POLYGON 7.015 1.385 7.245 1.385 7.245 1.675 7.015 1.675 7.015 1.600 6.325 1.600 6.325 1.675 6.095 1.675 6.095 1.385 6.325 1.385 6.325 1.460 7.015 1.460 ;
  END
END op12_fa_1

END LIBRARY
