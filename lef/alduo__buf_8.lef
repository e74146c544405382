MACRO alduo__buf_8
  CLASS CORE ;
  FOREIGN alduo__buf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE alduo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.125 1.235 2.635 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.480 4.600 0.480 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 0.215 0.315 0.385 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.720 4.790 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.960 4.600 5.920 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.125 2.155 2.635 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.375 0.515 0.545 1.185 ;
      RECT 0.835 0.515 1.005 1.185 ;
      RECT 1.295 0.515 1.465 1.185 ;
      RECT 0.375 3.665 0.545 5.015 ;
      RECT 0.835 3.665 1.005 5.015 ;
      RECT 1.295 3.665 1.465 5.015 ;
      RECT 1.755 0.515 1.925 1.185 ;
      RECT 2.215 0.515 2.385 1.185 ;
      RECT 2.675 0.515 2.845 1.185 ;
      RECT 3.135 0.515 3.305 1.185 ;
      RECT 3.595 0.515 3.765 1.185 ;
      RECT 4.055 0.515 4.225 1.185 ;
      RECT 1.755 3.665 1.925 5.015 ;
      RECT 2.215 3.665 2.385 5.015 ;
      RECT 2.675 3.665 2.845 5.015 ;
      RECT 3.135 3.665 3.305 5.015 ;
      RECT 3.595 3.665 3.765 5.015 ;
      RECT 4.055 3.665 4.225 5.015 ;
      RECT 1.065 1.705 1.235 2.035 ;
      RECT 2.905 1.705 3.075 2.035 ;
      RECT 1.065 3.065 1.235 3.395 ;
      RECT 2.905 3.065 3.075 3.395 ;
      RECT 3.595 4.505 3.765 4.675 ;
      RECT 2.675 4.165 2.845 4.335 ;
      RECT 1.755 1.785 1.925 1.955 ;
      RECT 1.755 0.765 1.925 0.935 ;
      RECT 1.755 2.805 1.925 2.975 ;
      RECT 1.755 4.845 1.925 5.015 ;
      RECT 1.985 2.465 2.155 2.635 ;
      RECT 1.755 3.825 1.925 3.995 ;
      RECT 3.595 4.165 3.765 4.335 ;
      RECT 2.675 0.765 2.845 0.935 ;
      RECT 2.675 3.825 2.845 3.995 ;
      RECT 2.675 4.845 2.845 5.015 ;
      RECT 1.755 2.465 1.925 2.635 ;
      RECT 1.985 2.125 2.155 2.295 ;
      RECT 1.755 1.445 1.925 1.615 ;
      RECT 1.755 3.485 1.925 3.655 ;
      RECT 1.755 4.505 1.925 4.675 ;
      RECT 3.595 0.765 3.765 0.935 ;
      RECT 3.595 3.825 3.765 3.995 ;
      RECT 3.595 4.845 3.765 5.015 ;
      RECT 2.675 4.505 2.845 4.675 ;
      RECT 1.755 1.105 1.925 1.275 ;
      RECT 1.755 2.125 1.925 2.295 ;
      RECT 1.755 4.165 1.925 4.335 ;
      RECT 1.755 3.145 1.925 3.315 ;
      RECT 1.755 2.125 2.155 2.295 ;
      RECT 1.755 1.785 1.925 2.295 ;
      RECT 1.755 1.445 1.925 1.955 ;
      RECT 1.755 1.105 1.925 1.615 ;
      RECT 1.755 0.765 1.925 1.275 ;
      RECT 1.755 3.485 1.925 3.995 ;
      RECT 1.755 3.145 1.925 3.655 ;
      RECT 1.755 2.805 1.925 3.315 ;
      RECT 1.755 2.465 1.925 2.975 ;
      RECT 1.755 2.125 1.925 2.635 ;
      RECT 0.835 4.845 1.005 5.015 ;
      RECT 0.835 3.825 1.005 3.995 ;
      RECT 2.905 2.125 3.075 2.295 ;
      RECT 2.905 3.145 3.075 3.315 ;
      RECT 0.835 4.165 1.005 4.335 ;
      RECT 2.905 2.465 3.075 2.635 ;
      RECT 2.905 1.785 3.075 1.955 ;
      RECT 0.835 4.505 1.005 4.675 ;
      RECT 0.835 0.765 1.005 0.935 ;
      RECT 2.905 2.805 3.075 2.975 ;
      RECT 2.905 2.805 3.075 3.315 ;
      RECT 2.905 2.465 3.075 2.975 ;
      RECT 2.905 2.125 3.075 2.635 ;
      RECT 2.905 1.785 3.075 2.295 ;
      RECT 1.065 1.785 1.235 1.955 ;
      RECT 1.065 2.465 1.235 2.635 ;
      RECT 1.065 2.805 1.235 2.975 ;
      RECT 1.065 2.125 1.235 2.295 ;
      RECT 1.065 3.145 1.235 3.315 ;
      RECT 1.065 1.785 1.235 2.295 ;
      RECT 1.065 2.805 1.235 3.315 ;
      RECT 1.065 2.465 1.235 2.975 ;
      RECT 2.215 0.765 2.385 0.935 ;
      RECT 0.375 0.425 0.545 0.595 ;
      RECT 1.295 0.425 1.465 0.595 ;
      RECT 2.215 0.425 2.385 0.595 ;
      RECT 3.135 0.765 3.305 0.935 ;
      RECT 4.055 0.765 4.225 0.935 ;
      RECT 3.135 0.425 3.305 0.595 ;
      RECT 0.375 0.765 0.545 0.935 ;
      RECT 1.295 0.765 1.465 0.935 ;
      RECT 0.375 0.425 0.545 0.935 ;
      RECT 1.295 0.425 1.465 0.935 ;
      RECT 2.215 0.425 2.385 0.935 ;
      RECT 3.135 0.425 3.305 0.935 ;
      RECT 1.295 4.845 1.465 5.015 ;
      RECT 1.295 3.825 1.465 3.995 ;
      RECT 4.055 4.505 4.225 4.675 ;
      RECT 2.215 4.845 2.385 5.015 ;
      RECT 2.215 3.825 2.385 3.995 ;
      RECT 3.135 4.165 3.305 4.335 ;
      RECT 0.375 4.505 0.545 4.675 ;
      RECT 4.055 4.165 4.225 4.335 ;
      RECT 1.295 4.505 1.465 4.675 ;
      RECT 3.135 4.505 3.305 4.675 ;
      RECT 0.375 4.165 0.545 4.335 ;
      RECT 2.215 4.505 2.385 4.675 ;
      RECT 3.135 3.825 3.305 3.995 ;
      RECT 2.215 4.165 2.385 4.335 ;
      RECT 3.135 4.845 3.305 5.015 ;
      RECT 1.295 4.165 1.465 4.335 ;
      RECT 4.055 4.845 4.225 5.015 ;
      RECT 4.055 3.825 4.225 3.995 ;
      RECT 0.375 4.845 0.545 5.015 ;
      RECT 0.375 3.825 0.545 3.995 ;
      RECT 1.065 2.125 1.235 2.635 ;
      RECT 1.985 2.125 2.155 2.635 ;
      RECT 2.905 2.035 3.075 2.125 ;
      RECT 2.905 2.975 3.075 3.065 ;
      RECT 1.755 3.655 1.925 3.665 ;
      RECT 1.925 2.465 1.985 2.635 ;
      RECT 1.925 2.125 1.985 2.295 ;
      RECT 1.925 2.125 1.985 2.635 ;
      RECT 1.065 2.035 1.235 2.125 ;
      RECT 1.065 2.975 1.235 3.065 ;
    LAYER met1 ;
      RECT 2.460 3.840 2.600 3.980 ;
      RECT 3.380 0.780 3.520 0.920 ;
      RECT 3.380 3.840 3.520 3.980 ;
      RECT 2.920 0.780 3.060 0.920 ;
      RECT 2.920 3.840 3.060 3.980 ;
      RECT 1.770 0.780 1.910 0.920 ;
      RECT 2.460 0.780 2.600 0.920 ;
      RECT 1.770 3.840 1.910 3.980 ;
      RECT 2.230 0.780 2.370 0.920 ;
      RECT 2.230 3.840 2.370 3.980 ;
      RECT 2.690 0.780 2.830 0.920 ;
      RECT 2.690 3.840 2.830 3.980 ;
      RECT 3.150 0.780 3.290 0.920 ;
      RECT 3.610 0.780 3.750 0.920 ;
      RECT 3.150 3.840 3.290 3.980 ;
      RECT 3.610 3.840 3.750 3.980 ;
      RECT 2.000 0.780 2.140 0.920 ;
      RECT 2.000 3.840 2.140 3.980 ;
      RECT 2.460 0.780 2.830 0.920 ;
      RECT 2.230 0.780 2.600 0.920 ;
      RECT 2.000 0.780 2.370 0.920 ;
      RECT 1.770 0.780 2.140 0.920 ;
      RECT 3.380 0.780 3.750 0.920 ;
      RECT 3.150 0.780 3.520 0.920 ;
      RECT 2.920 0.780 3.290 0.920 ;
      RECT 2.690 0.780 3.060 0.920 ;
      RECT 2.460 3.840 2.830 3.980 ;
      RECT 2.230 3.840 2.600 3.980 ;
      RECT 2.000 3.840 2.370 3.980 ;
      RECT 1.770 3.840 2.140 3.980 ;
      RECT 3.380 3.840 3.750 3.980 ;
      RECT 3.150 3.840 3.520 3.980 ;
      RECT 2.920 3.840 3.290 3.980 ;
      RECT 2.690 3.840 3.060 3.980 ;
      RECT 2.615 0.735 2.905 0.965 ;
      RECT 1.695 0.735 1.985 0.965 ;
      RECT 3.535 0.735 3.825 0.965 ;
      RECT 2.615 3.795 2.905 4.025 ;
      RECT 1.695 3.795 1.985 4.025 ;
      RECT 3.535 3.795 3.825 4.025 ;
      RECT 1.770 3.160 1.910 3.300 ;
      RECT 1.310 1.120 1.450 1.260 ;
      RECT 1.310 3.160 1.450 3.300 ;
      RECT 0.850 3.500 0.990 3.640 ;
      RECT 2.000 1.120 2.140 1.260 ;
      RECT 2.000 3.160 2.140 3.300 ;
      RECT 2.230 1.120 2.370 1.260 ;
      RECT 2.230 3.160 2.370 3.300 ;
      RECT 2.460 1.120 2.600 1.260 ;
      RECT 2.920 1.800 3.060 1.940 ;
      RECT 0.850 0.780 0.990 0.920 ;
      RECT 2.690 1.120 2.830 1.260 ;
      RECT 2.460 3.160 2.600 3.300 ;
      RECT 1.080 0.780 1.220 0.920 ;
      RECT 2.690 3.160 2.830 3.300 ;
      RECT 1.540 3.160 1.680 3.300 ;
      RECT 0.850 3.840 0.990 3.980 ;
      RECT 2.920 1.120 3.060 1.260 ;
      RECT 2.920 3.160 3.060 3.300 ;
      RECT 1.310 0.780 1.450 0.920 ;
      RECT 0.850 3.160 0.990 3.300 ;
      RECT 1.770 1.120 1.910 1.260 ;
      RECT 1.080 3.160 1.220 3.300 ;
      RECT 1.540 1.120 1.680 1.260 ;
      RECT 2.920 1.460 3.060 1.600 ;
      RECT 2.920 1.460 3.060 1.940 ;
      RECT 2.920 1.120 3.060 1.600 ;
      RECT 2.690 1.120 3.060 1.260 ;
      RECT 2.460 1.120 2.830 1.260 ;
      RECT 2.230 1.120 2.600 1.260 ;
      RECT 2.000 1.120 2.370 1.260 ;
      RECT 1.770 1.120 2.140 1.260 ;
      RECT 1.540 1.120 1.910 1.260 ;
      RECT 1.310 1.120 1.680 1.260 ;
      RECT 1.310 0.780 1.450 1.260 ;
      RECT 1.080 0.780 1.450 0.920 ;
      RECT 0.850 0.780 1.220 0.920 ;
      RECT 0.850 3.500 0.990 3.980 ;
      RECT 0.850 3.160 0.990 3.640 ;
      RECT 0.850 3.160 1.220 3.300 ;
      RECT 1.080 3.160 1.450 3.300 ;
      RECT 1.310 3.160 1.680 3.300 ;
      RECT 1.540 3.160 1.910 3.300 ;
      RECT 1.770 3.160 2.140 3.300 ;
      RECT 2.000 3.160 2.370 3.300 ;
      RECT 2.230 3.160 2.600 3.300 ;
      RECT 2.460 3.160 2.830 3.300 ;
      RECT 2.690 3.160 3.060 3.300 ;
      RECT 2.845 1.755 3.135 1.985 ;
      RECT 0.775 0.735 1.065 0.965 ;
      RECT 0.775 3.795 1.065 4.025 ;
      RECT 2.845 3.115 3.135 3.345 ;
      RECT 4.070 0.780 4.210 0.920 ;
      RECT 4.070 0.440 4.210 0.920 ;
      RECT 0.315 0.395 0.605 0.625 ;
      RECT 1.235 0.395 1.525 0.625 ;
      RECT 2.155 0.395 2.445 0.625 ;
      RECT 3.075 0.395 3.365 0.625 ;
      RECT 3.995 0.735 4.285 0.965 ;
      RECT 0.315 4.815 0.605 5.045 ;
      RECT 1.235 4.815 1.525 5.045 ;
      RECT 2.155 4.815 2.445 5.045 ;
      RECT 3.075 4.815 3.365 5.045 ;
      RECT 3.995 4.815 4.285 5.045 ;
      RECT 2.370 3.840 2.460 3.980 ;
      RECT 2.600 3.840 2.690 3.980 ;
      RECT 2.600 3.840 2.615 3.980 ;
      RECT 3.290 0.780 3.380 0.920 ;
      RECT 3.520 0.780 3.610 0.920 ;
      RECT 3.520 0.780 3.535 0.920 ;
      RECT 3.290 3.840 3.380 3.980 ;
      RECT 3.520 3.840 3.610 3.980 ;
      RECT 3.520 3.840 3.535 3.980 ;
      RECT 2.830 0.780 2.920 0.920 ;
      RECT 3.060 0.780 3.150 0.920 ;
      RECT 2.905 0.780 2.920 0.920 ;
      RECT 2.830 3.840 2.920 3.980 ;
      RECT 3.060 3.840 3.150 3.980 ;
      RECT 2.905 3.840 2.920 3.980 ;
      RECT 1.910 0.780 2.000 0.920 ;
      RECT 2.370 0.780 2.460 0.920 ;
      RECT 2.600 0.780 2.690 0.920 ;
      RECT 2.600 0.780 2.615 0.920 ;
      RECT 1.910 3.840 2.000 3.980 ;
      RECT 2.140 0.780 2.230 0.920 ;
      RECT 2.140 3.840 2.230 3.980 ;
      RECT 1.985 0.780 2.000 0.920 ;
      RECT 1.985 3.840 2.000 3.980 ;
      RECT 1.910 3.160 2.000 3.300 ;
      RECT 1.680 3.160 1.770 3.300 ;
      RECT 1.450 1.120 1.540 1.260 ;
      RECT 1.450 3.160 1.540 3.300 ;
      RECT 1.220 3.160 1.310 3.300 ;
      RECT 2.140 1.120 2.230 1.260 ;
      RECT 1.910 1.120 2.000 1.260 ;
      RECT 2.140 3.160 2.230 3.300 ;
      RECT 2.370 1.120 2.460 1.260 ;
      RECT 2.370 3.160 2.460 3.300 ;
      RECT 2.600 1.120 2.690 1.260 ;
      RECT 0.990 0.780 1.080 0.920 ;
      RECT 2.830 1.120 2.920 1.260 ;
      RECT 2.600 3.160 2.690 3.300 ;
      RECT 1.220 0.780 1.310 0.920 ;
      RECT 1.065 0.780 1.080 0.920 ;
      RECT 2.830 3.160 2.920 3.300 ;
      RECT 2.830 3.160 2.845 3.300 ;
      RECT 0.990 3.160 1.080 3.300 ;
      RECT 1.680 1.120 1.770 1.260 ;
  END
END alduo__buf_8
