MACRO alduo__cplxor2_dd_1
  CLASS CORE ;
  FOREIGN alduo__cplxor2_dd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE alduo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.615 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.805 0.775 3.315 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.445 2.615 1.955 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.315 2.295 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.480 5.060 0.480 ;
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
        RECT -0.190 2.720 5.250 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.960 5.060 5.920 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 3.825 3.075 4.335 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 2.465 4.915 2.975 ;
    END
  END X_N
  OBS
    LAYER li1 ;
      RECT 0.605 0.390 0.775 1.060 ;
      RECT 1.065 0.390 1.235 1.060 ;
      RECT 1.525 0.390 1.695 1.060 ;
      RECT 1.985 0.390 2.155 1.060 ;
      RECT 2.445 0.390 2.615 1.060 ;
      RECT 3.365 0.390 3.535 1.060 ;
      RECT 3.825 0.390 3.995 1.060 ;
      RECT 4.285 0.390 4.455 1.060 ;
      RECT 1.065 4.665 1.235 4.995 ;
      RECT 1.525 4.665 1.695 4.995 ;
      RECT 1.985 4.665 2.155 4.995 ;
      RECT 3.365 4.035 3.535 5.045 ;
      RECT 3.825 4.035 3.995 5.045 ;
      RECT 4.285 4.035 4.455 5.045 ;
      RECT 0.835 1.365 1.005 1.695 ;
      RECT 1.295 2.045 1.465 2.375 ;
      RECT 1.755 1.365 1.925 1.695 ;
      RECT 2.215 2.045 2.385 2.375 ;
      RECT 3.595 1.365 3.765 1.695 ;
      RECT 4.055 2.045 4.225 2.375 ;
      RECT 1.295 3.405 1.465 3.735 ;
      RECT 1.755 2.725 1.925 3.055 ;
      RECT 3.595 3.405 3.765 3.735 ;
      RECT 4.055 2.725 4.225 3.055 ;
      RECT 4.055 2.465 4.225 2.635 ;
      RECT 1.065 4.505 1.235 4.675 ;
      RECT 3.825 2.805 3.995 2.975 ;
      RECT 1.755 2.805 1.925 2.975 ;
      RECT 4.055 2.125 4.225 2.295 ;
      RECT 1.065 0.765 1.235 0.935 ;
      RECT 4.055 2.805 4.225 2.975 ;
      RECT 1.065 4.845 1.235 5.015 ;
      RECT 1.065 0.425 1.235 0.595 ;
      RECT 1.065 4.505 1.235 5.015 ;
      RECT 3.825 2.805 4.225 2.975 ;
      RECT 4.055 2.125 4.225 2.635 ;
      RECT 4.055 2.465 4.225 2.975 ;
      RECT 3.595 3.485 3.765 3.655 ;
      RECT 3.365 2.805 3.535 2.975 ;
      RECT 3.595 2.465 3.765 2.635 ;
      RECT 1.525 3.485 1.695 3.655 ;
      RECT 1.985 0.425 2.155 0.595 ;
      RECT 1.985 4.505 2.155 4.675 ;
      RECT 1.755 3.825 1.925 3.995 ;
      RECT 3.365 2.465 3.535 2.635 ;
      RECT 3.595 2.125 3.765 2.295 ;
      RECT 3.365 3.485 3.535 3.655 ;
      RECT 1.295 3.485 1.465 3.655 ;
      RECT 1.985 4.165 2.155 4.335 ;
      RECT 1.755 3.485 1.925 3.655 ;
      RECT 3.595 1.785 3.765 1.955 ;
      RECT 3.365 3.145 3.535 3.315 ;
      RECT 1.985 0.765 2.155 0.935 ;
      RECT 1.985 3.825 2.155 3.995 ;
      RECT 1.985 4.845 2.155 5.015 ;
      RECT 3.595 1.445 3.765 1.615 ;
      RECT 3.365 3.485 3.765 3.655 ;
      RECT 3.365 3.145 3.535 3.655 ;
      RECT 3.365 2.805 3.535 3.315 ;
      RECT 3.365 2.465 3.535 2.975 ;
      RECT 3.365 2.465 3.765 2.635 ;
      RECT 3.595 2.125 3.765 2.635 ;
      RECT 3.595 1.785 3.765 2.295 ;
      RECT 3.595 1.445 3.765 1.955 ;
      RECT 1.295 3.485 1.695 3.655 ;
      RECT 1.525 3.485 1.925 3.655 ;
      RECT 1.985 4.505 2.155 5.015 ;
      RECT 1.985 4.165 2.155 4.675 ;
      RECT 1.985 3.825 2.155 4.335 ;
      RECT 1.755 3.825 2.155 3.995 ;
      RECT 1.755 3.485 1.925 3.995 ;
      RECT 0.145 1.105 0.315 1.275 ;
      RECT 2.445 0.425 2.615 0.595 ;
      RECT 0.145 4.165 0.315 4.335 ;
      RECT 0.145 3.145 0.315 3.315 ;
      RECT 0.605 2.125 0.775 2.295 ;
      RECT 0.605 4.165 0.775 4.335 ;
      RECT 0.375 2.465 0.545 2.635 ;
      RECT 1.065 4.165 1.235 4.335 ;
      RECT 1.525 4.165 1.695 4.335 ;
      RECT 2.445 1.105 2.615 1.275 ;
      RECT 0.145 2.805 0.315 2.975 ;
      RECT 0.605 0.765 0.775 0.935 ;
      RECT 0.145 3.825 0.315 3.995 ;
      RECT 0.375 1.105 0.545 1.275 ;
      RECT 0.375 4.165 0.545 4.335 ;
      RECT 0.835 4.165 1.005 4.335 ;
      RECT 1.295 4.165 1.465 4.335 ;
      RECT 2.445 0.765 2.615 0.935 ;
      RECT 0.145 1.445 0.315 1.615 ;
      RECT 0.605 0.425 0.775 0.595 ;
      RECT 0.145 3.485 0.315 3.655 ;
      RECT 0.605 2.465 0.775 2.635 ;
      RECT 0.145 2.465 0.315 2.635 ;
      RECT 0.375 0.765 0.545 0.935 ;
      RECT 0.145 1.105 0.545 1.275 ;
      RECT 0.375 0.765 0.545 1.275 ;
      RECT 0.375 0.765 0.775 0.935 ;
      RECT 2.445 0.765 2.615 1.275 ;
      RECT 1.295 4.165 1.695 4.335 ;
      RECT 1.065 4.165 1.465 4.335 ;
      RECT 0.835 4.165 1.235 4.335 ;
      RECT 0.605 4.165 1.005 4.335 ;
      RECT 0.375 4.165 0.775 4.335 ;
      RECT 0.145 4.165 0.545 4.335 ;
      RECT 0.145 3.825 0.315 4.335 ;
      RECT 0.145 3.485 0.315 3.995 ;
      RECT 0.145 3.145 0.315 3.655 ;
      RECT 0.145 2.805 0.315 3.315 ;
      RECT 0.145 2.465 0.315 2.975 ;
      RECT 0.145 2.465 0.545 2.635 ;
      RECT 0.375 2.465 0.775 2.635 ;
      RECT 0.605 2.125 0.775 2.635 ;
      RECT 1.525 0.425 1.695 0.595 ;
      RECT 2.445 3.485 2.615 3.655 ;
      RECT 2.445 4.505 2.615 4.675 ;
      RECT 0.605 3.145 0.775 3.315 ;
      RECT 0.605 5.185 0.775 5.355 ;
      RECT 1.065 5.185 1.235 5.355 ;
      RECT 1.525 5.185 1.695 5.355 ;
      RECT 2.445 3.145 2.615 3.315 ;
      RECT 2.445 4.165 2.615 4.335 ;
      RECT 0.605 2.805 0.775 2.975 ;
      RECT 2.445 5.185 2.615 5.355 ;
      RECT 0.605 4.845 0.775 5.015 ;
      RECT 1.985 5.185 2.155 5.355 ;
      RECT 1.525 0.765 1.695 0.935 ;
      RECT 0.835 5.185 1.005 5.355 ;
      RECT 1.295 5.185 1.465 5.355 ;
      RECT 2.445 2.805 2.615 2.975 ;
      RECT 2.445 4.845 2.615 5.015 ;
      RECT 0.605 3.485 0.775 3.655 ;
      RECT 2.445 3.825 2.615 3.995 ;
      RECT 2.215 5.185 2.385 5.355 ;
      RECT 0.605 4.505 0.775 4.675 ;
      RECT 1.755 5.185 1.925 5.355 ;
      RECT 0.605 3.145 0.775 3.655 ;
      RECT 0.605 4.505 0.775 5.015 ;
      RECT 0.605 4.845 0.775 5.355 ;
      RECT 0.605 5.185 1.005 5.355 ;
      RECT 0.835 5.185 1.235 5.355 ;
      RECT 1.065 5.185 1.465 5.355 ;
      RECT 1.295 5.185 1.695 5.355 ;
      RECT 1.525 5.185 1.925 5.355 ;
      RECT 1.755 5.185 2.155 5.355 ;
      RECT 1.985 5.185 2.385 5.355 ;
      RECT 2.215 5.185 2.615 5.355 ;
      RECT 2.445 4.845 2.615 5.355 ;
      RECT 2.445 4.505 2.615 5.015 ;
      RECT 2.445 4.165 2.615 4.675 ;
      RECT 2.445 3.825 2.615 4.335 ;
      RECT 2.445 3.485 2.615 3.995 ;
      RECT 2.445 3.145 2.615 3.655 ;
      RECT 2.445 2.805 2.615 3.315 ;
      RECT 2.445 1.785 2.615 1.955 ;
      RECT 1.985 2.125 2.155 2.295 ;
      RECT 1.525 2.125 1.695 2.295 ;
      RECT 2.445 1.445 2.615 1.615 ;
      RECT 1.755 2.125 1.925 2.295 ;
      RECT 2.215 2.125 2.385 2.295 ;
      RECT 1.295 2.125 1.465 2.295 ;
      RECT 2.215 1.785 2.385 1.955 ;
      RECT 1.985 2.125 2.385 2.295 ;
      RECT 1.755 2.125 2.155 2.295 ;
      RECT 1.525 2.125 1.925 2.295 ;
      RECT 1.295 2.125 1.695 2.295 ;
      RECT 2.215 1.785 2.615 1.955 ;
      RECT 2.215 1.785 2.385 2.295 ;
      RECT 1.525 1.445 1.695 1.615 ;
      RECT 1.755 1.445 1.925 1.615 ;
      RECT 0.835 1.445 1.005 1.615 ;
      RECT 0.145 2.125 0.315 2.295 ;
      RECT 1.295 1.445 1.465 1.615 ;
      RECT 0.145 1.785 0.315 1.955 ;
      RECT 0.375 1.785 0.545 1.955 ;
      RECT 0.605 1.785 0.775 1.955 ;
      RECT 0.835 1.785 1.005 1.955 ;
      RECT 1.065 1.445 1.235 1.615 ;
      RECT 0.145 1.785 0.545 1.955 ;
      RECT 0.375 1.785 0.775 1.955 ;
      RECT 0.605 1.785 1.005 1.955 ;
      RECT 0.835 1.445 1.005 1.955 ;
      RECT 1.525 1.445 1.925 1.615 ;
      RECT 1.295 1.445 1.695 1.615 ;
      RECT 1.065 1.445 1.465 1.615 ;
      RECT 0.835 1.445 1.235 1.615 ;
      RECT 2.905 3.825 3.075 3.995 ;
      RECT 3.365 4.845 3.535 5.015 ;
      RECT 3.135 1.785 3.305 1.955 ;
      RECT 3.135 0.765 3.305 0.935 ;
      RECT 2.905 2.125 3.075 2.295 ;
      RECT 2.905 4.165 3.075 4.335 ;
      RECT 2.905 3.145 3.075 3.315 ;
      RECT 3.365 4.165 3.535 4.335 ;
      RECT 3.135 1.105 3.305 1.275 ;
      RECT 2.905 2.465 3.075 2.635 ;
      RECT 3.135 2.125 3.305 2.295 ;
      RECT 3.135 4.165 3.305 4.335 ;
      RECT 3.365 0.425 3.535 0.595 ;
      RECT 2.905 3.485 3.075 3.655 ;
      RECT 3.365 4.505 3.535 4.675 ;
      RECT 3.365 0.765 3.535 0.935 ;
      RECT 3.135 1.445 3.305 1.615 ;
      RECT 2.905 2.805 3.075 2.975 ;
      RECT 2.905 3.485 3.075 3.995 ;
      RECT 2.905 3.145 3.075 3.655 ;
      RECT 2.905 2.805 3.075 3.315 ;
      RECT 2.905 2.465 3.075 2.975 ;
      RECT 2.905 2.125 3.075 2.635 ;
      RECT 2.905 2.125 3.305 2.295 ;
      RECT 3.135 1.785 3.305 2.295 ;
      RECT 3.135 1.445 3.305 1.955 ;
      RECT 3.135 1.105 3.305 1.615 ;
      RECT 3.135 0.765 3.305 1.275 ;
      RECT 3.135 0.765 3.535 0.935 ;
      RECT 3.135 4.165 3.535 4.335 ;
      RECT 2.905 4.165 3.305 4.335 ;
      RECT 4.285 0.425 4.455 0.595 ;
      RECT 4.515 2.465 4.685 2.635 ;
      RECT 4.285 1.445 4.455 1.615 ;
      RECT 4.515 1.445 4.685 1.615 ;
      RECT 4.515 3.485 4.685 3.655 ;
      RECT 4.285 4.505 4.455 4.675 ;
      RECT 4.285 0.765 4.455 0.935 ;
      RECT 4.515 1.785 4.685 1.955 ;
      RECT 4.285 4.845 4.455 5.015 ;
      RECT 4.515 2.805 4.685 2.975 ;
      RECT 4.745 2.465 4.915 2.635 ;
      RECT 4.515 3.825 4.685 3.995 ;
      RECT 4.285 1.105 4.455 1.275 ;
      RECT 4.515 3.145 4.685 3.315 ;
      RECT 4.285 4.165 4.455 4.335 ;
      RECT 4.745 2.805 4.915 2.975 ;
      RECT 4.515 2.125 4.685 2.295 ;
      RECT 4.515 4.165 4.685 4.335 ;
      RECT 4.515 2.465 4.915 2.635 ;
      RECT 4.515 2.125 4.685 2.635 ;
      RECT 4.515 1.785 4.685 2.295 ;
      RECT 4.515 1.445 4.685 1.955 ;
      RECT 4.285 1.445 4.685 1.615 ;
      RECT 4.285 1.105 4.455 1.615 ;
      RECT 4.285 0.765 4.455 1.275 ;
      RECT 4.285 4.165 4.685 4.335 ;
      RECT 4.515 3.825 4.685 4.335 ;
      RECT 4.515 3.485 4.685 3.995 ;
      RECT 4.515 3.145 4.685 3.655 ;
      RECT 4.515 2.805 4.685 3.315 ;
      RECT 4.515 2.465 4.685 2.975 ;
      RECT 3.825 4.845 3.995 5.015 ;
      RECT 3.825 4.505 3.995 4.675 ;
      RECT 1.525 4.845 1.695 5.015 ;
      RECT 3.825 4.165 3.995 4.335 ;
      RECT 3.825 0.765 3.995 0.935 ;
      RECT 3.825 0.425 3.995 0.595 ;
      RECT 0.145 1.105 0.315 1.615 ;
      RECT 0.145 1.785 0.315 2.295 ;
      RECT 0.605 2.805 0.775 3.315 ;
      RECT 2.445 1.445 2.615 1.955 ;
      RECT 2.905 3.825 3.075 4.335 ;
      RECT 4.745 2.465 4.915 2.975 ;
      RECT 0.545 1.060 0.605 1.105 ;
      RECT 0.545 0.765 0.605 0.935 ;
      RECT 0.545 0.765 0.605 1.060 ;
      RECT 2.445 1.060 2.615 1.105 ;
      RECT 0.315 1.105 0.375 1.275 ;
      RECT 0.315 4.165 0.375 4.335 ;
      RECT 0.545 4.165 0.605 4.335 ;
      RECT 0.775 4.165 0.835 4.335 ;
      RECT 0.545 2.465 0.605 2.635 ;
      RECT 0.315 2.465 0.375 2.635 ;
      RECT 1.005 4.165 1.065 4.335 ;
      RECT 1.235 4.165 1.295 4.335 ;
      RECT 1.465 4.165 1.525 4.335 ;
      RECT 4.055 2.375 4.225 2.465 ;
      RECT 4.055 2.635 4.225 2.725 ;
      RECT 3.995 2.805 4.055 2.975 ;
      RECT 0.775 5.185 0.835 5.355 ;
      RECT 1.005 5.185 1.065 5.355 ;
      RECT 1.235 5.185 1.295 5.355 ;
      RECT 1.465 5.185 1.525 5.355 ;
      RECT 1.695 5.185 1.755 5.355 ;
      RECT 2.385 5.185 2.445 5.355 ;
      RECT 2.155 5.185 2.215 5.355 ;
      RECT 1.925 5.185 1.985 5.355 ;
      RECT 3.595 1.695 3.765 1.785 ;
      RECT 1.465 3.485 1.525 3.655 ;
      RECT 3.535 3.485 3.595 3.655 ;
      RECT 3.535 3.315 3.595 3.405 ;
      RECT 3.535 3.405 3.595 3.655 ;
      RECT 3.535 2.465 3.595 2.635 ;
      RECT 1.695 3.485 1.755 3.655 ;
      RECT 1.925 3.825 1.985 3.995 ;
      RECT 3.305 0.765 3.365 0.935 ;
      RECT 3.305 1.060 3.365 1.105 ;
      RECT 3.305 0.765 3.365 1.060 ;
      RECT 3.305 4.165 3.365 4.335 ;
      RECT 3.075 2.125 3.135 2.295 ;
      RECT 3.075 4.165 3.135 4.335 ;
      RECT 4.285 1.060 4.455 1.105 ;
      RECT 4.455 3.995 4.515 4.035 ;
      RECT 4.455 4.165 4.515 4.335 ;
      RECT 4.455 4.035 4.515 4.335 ;
      RECT 4.685 2.465 4.745 2.635 ;
      RECT 4.455 1.445 4.515 1.615 ;
      RECT 4.685 2.805 4.745 2.975 ;
      RECT 4.685 2.465 4.745 2.975 ;
      RECT 0.775 1.695 0.835 1.785 ;
      RECT 0.835 1.695 1.005 1.785 ;
      RECT 1.005 1.445 1.065 1.615 ;
      RECT 1.695 1.445 1.755 1.615 ;
      RECT 1.465 1.445 1.525 1.615 ;
      RECT 1.235 1.445 1.295 1.615 ;
      RECT 0.315 1.785 0.375 1.955 ;
      RECT 0.545 1.785 0.605 1.955 ;
      RECT 0.775 1.785 0.835 1.955 ;
      RECT 1.465 2.125 1.525 2.295 ;
      RECT 2.385 1.955 2.445 2.045 ;
      RECT 2.155 2.125 2.215 2.295 ;
      RECT 2.215 1.955 2.385 2.045 ;
      RECT 2.385 1.785 2.445 1.955 ;
      RECT 1.925 2.125 1.985 2.295 ;
      RECT 1.695 2.125 1.755 2.295 ;
    LAYER met1 ;
      RECT 1.080 1.460 1.220 1.600 ;
      RECT 1.310 3.160 1.450 3.300 ;
      RECT 1.080 2.480 1.220 2.620 ;
      RECT 1.080 4.520 1.220 4.660 ;
      RECT 1.080 3.500 1.220 3.640 ;
      RECT 1.540 2.480 1.680 2.620 ;
      RECT 2.230 3.160 2.370 3.300 ;
      RECT 2.690 3.160 2.830 3.300 ;
      RECT 3.840 2.820 3.980 2.960 ;
      RECT 1.770 2.820 1.910 2.960 ;
      RECT 3.150 3.160 3.290 3.300 ;
      RECT 1.080 2.140 1.220 2.280 ;
      RECT 1.080 1.120 1.220 1.260 ;
      RECT 1.080 3.160 1.220 3.300 ;
      RECT 3.610 3.160 3.750 3.300 ;
      RECT 1.080 4.180 1.220 4.320 ;
      RECT 1.540 3.160 1.680 3.300 ;
      RECT 2.000 3.160 2.140 3.300 ;
      RECT 2.460 3.160 2.600 3.300 ;
      RECT 1.080 0.780 1.220 0.920 ;
      RECT 1.310 2.480 1.450 2.620 ;
      RECT 1.080 1.800 1.220 1.940 ;
      RECT 1.540 2.820 1.680 2.960 ;
      RECT 1.080 3.840 1.220 3.980 ;
      RECT 3.380 3.160 3.520 3.300 ;
      RECT 2.920 3.160 3.060 3.300 ;
      RECT 3.840 3.160 3.980 3.300 ;
      RECT 1.770 3.160 1.910 3.300 ;
      RECT 1.540 2.820 1.910 2.960 ;
      RECT 1.540 2.480 1.680 2.960 ;
      RECT 1.310 2.480 1.680 2.620 ;
      RECT 1.080 2.480 1.450 2.620 ;
      RECT 1.080 2.140 1.220 2.620 ;
      RECT 1.080 1.800 1.220 2.280 ;
      RECT 1.080 1.460 1.220 1.940 ;
      RECT 1.080 1.120 1.220 1.600 ;
      RECT 1.080 0.780 1.220 1.260 ;
      RECT 1.080 4.180 1.220 4.660 ;
      RECT 1.080 3.840 1.220 4.320 ;
      RECT 1.080 3.500 1.220 3.980 ;
      RECT 1.080 3.160 1.220 3.640 ;
      RECT 1.080 3.160 1.450 3.300 ;
      RECT 1.310 3.160 1.680 3.300 ;
      RECT 1.540 2.820 1.680 3.300 ;
      RECT 3.840 2.820 3.980 3.300 ;
      RECT 3.610 3.160 3.980 3.300 ;
      RECT 3.380 3.160 3.750 3.300 ;
      RECT 3.150 3.160 3.520 3.300 ;
      RECT 2.920 3.160 3.290 3.300 ;
      RECT 2.690 3.160 3.060 3.300 ;
      RECT 2.460 3.160 2.830 3.300 ;
      RECT 2.230 3.160 2.600 3.300 ;
      RECT 2.000 3.160 2.370 3.300 ;
      RECT 1.770 3.160 2.140 3.300 ;
      RECT 1.540 3.160 1.910 3.300 ;
      RECT 1.695 2.775 1.985 3.005 ;
      RECT 1.005 0.735 1.295 0.965 ;
      RECT 1.005 4.475 1.295 4.705 ;
      RECT 3.765 2.775 4.055 3.005 ;
      RECT 3.610 1.460 3.750 1.600 ;
      RECT 3.380 0.780 3.520 0.920 ;
      RECT 3.150 3.500 3.290 3.640 ;
      RECT 2.920 0.780 3.060 0.920 ;
      RECT 2.000 3.500 2.140 3.640 ;
      RECT 2.460 3.500 2.600 3.640 ;
      RECT 3.380 3.500 3.520 3.640 ;
      RECT 3.610 1.120 3.750 1.260 ;
      RECT 2.230 0.780 2.370 0.920 ;
      RECT 2.690 0.780 2.830 0.920 ;
      RECT 2.920 3.500 3.060 3.640 ;
      RECT 3.150 0.780 3.290 0.920 ;
      RECT 1.770 3.500 1.910 3.640 ;
      RECT 3.610 0.780 3.750 0.920 ;
      RECT 2.230 3.500 2.370 3.640 ;
      RECT 2.690 3.500 2.830 3.640 ;
      RECT 2.000 0.780 2.140 0.920 ;
      RECT 2.460 0.780 2.600 0.920 ;
      RECT 3.610 1.120 3.750 1.600 ;
      RECT 3.610 0.780 3.750 1.260 ;
      RECT 3.380 0.780 3.750 0.920 ;
      RECT 3.150 0.780 3.520 0.920 ;
      RECT 2.920 0.780 3.290 0.920 ;
      RECT 2.690 0.780 3.060 0.920 ;
      RECT 2.460 0.780 2.830 0.920 ;
      RECT 2.230 0.780 2.600 0.920 ;
      RECT 2.000 0.780 2.370 0.920 ;
      RECT 1.770 3.500 2.140 3.640 ;
      RECT 2.000 3.500 2.370 3.640 ;
      RECT 2.230 3.500 2.600 3.640 ;
      RECT 2.460 3.500 2.830 3.640 ;
      RECT 2.690 3.500 3.060 3.640 ;
      RECT 2.920 3.500 3.290 3.640 ;
      RECT 3.150 3.500 3.520 3.640 ;
      RECT 3.535 1.415 3.825 1.645 ;
      RECT 1.925 0.735 2.215 0.965 ;
      RECT 1.695 3.455 1.985 3.685 ;
      RECT 3.305 3.455 3.595 3.685 ;
      RECT 4.300 4.180 4.440 4.320 ;
      RECT 3.150 4.520 3.290 4.660 ;
      RECT 3.380 1.800 3.520 1.940 ;
      RECT 1.540 4.520 1.680 4.660 ;
      RECT 0.620 1.120 0.760 1.260 ;
      RECT 2.920 1.800 3.060 1.940 ;
      RECT 2.690 1.120 2.830 1.260 ;
      RECT 0.620 2.140 0.760 2.280 ;
      RECT 3.840 1.800 3.980 1.940 ;
      RECT 4.300 2.820 4.440 2.960 ;
      RECT 4.300 1.800 4.440 1.940 ;
      RECT 4.300 3.840 4.440 3.980 ;
      RECT 2.000 4.520 2.140 4.660 ;
      RECT 2.460 4.520 2.600 4.660 ;
      RECT 3.380 4.520 3.520 4.660 ;
      RECT 3.610 4.180 3.750 4.320 ;
      RECT 2.920 1.460 3.060 1.600 ;
      RECT 1.540 4.180 1.680 4.320 ;
      RECT 2.920 4.520 3.060 4.660 ;
      RECT 0.620 0.780 0.760 0.920 ;
      RECT 0.620 1.800 0.760 1.940 ;
      RECT 4.300 3.500 4.440 3.640 ;
      RECT 4.070 4.180 4.210 4.320 ;
      RECT 4.300 2.480 4.440 2.620 ;
      RECT 1.770 4.520 1.910 4.660 ;
      RECT 2.460 1.120 2.600 1.260 ;
      RECT 3.150 1.800 3.290 1.940 ;
      RECT 3.610 1.800 3.750 1.940 ;
      RECT 3.380 4.180 3.520 4.320 ;
      RECT 2.230 4.520 2.370 4.660 ;
      RECT 2.920 1.120 3.060 1.260 ;
      RECT 2.690 4.520 2.830 4.660 ;
      RECT 0.620 1.460 0.760 1.600 ;
      RECT 4.070 1.800 4.210 1.940 ;
      RECT 4.300 2.140 4.440 2.280 ;
      RECT 3.840 4.180 3.980 4.320 ;
      RECT 4.300 3.160 4.440 3.300 ;
      RECT 2.460 1.120 2.830 1.260 ;
      RECT 2.690 1.120 3.060 1.260 ;
      RECT 2.920 1.120 3.060 1.600 ;
      RECT 2.920 1.460 3.060 1.940 ;
      RECT 2.920 1.800 3.290 1.940 ;
      RECT 3.150 1.800 3.520 1.940 ;
      RECT 3.380 1.800 3.750 1.940 ;
      RECT 3.610 1.800 3.980 1.940 ;
      RECT 3.840 1.800 4.210 1.940 ;
      RECT 4.070 1.800 4.440 1.940 ;
      RECT 4.300 1.800 4.440 2.280 ;
      RECT 4.300 2.140 4.440 2.620 ;
      RECT 4.300 2.480 4.440 2.960 ;
      RECT 4.300 2.820 4.440 3.300 ;
      RECT 4.300 3.160 4.440 3.640 ;
      RECT 4.300 3.500 4.440 3.980 ;
      RECT 4.300 3.840 4.440 4.320 ;
      RECT 4.070 4.180 4.440 4.320 ;
      RECT 3.840 4.180 4.210 4.320 ;
      RECT 3.610 4.180 3.980 4.320 ;
      RECT 3.380 4.180 3.750 4.320 ;
      RECT 3.380 4.180 3.520 4.660 ;
      RECT 3.150 4.520 3.520 4.660 ;
      RECT 2.920 4.520 3.290 4.660 ;
      RECT 2.690 4.520 3.060 4.660 ;
      RECT 2.460 4.520 2.830 4.660 ;
      RECT 2.230 4.520 2.600 4.660 ;
      RECT 2.000 4.520 2.370 4.660 ;
      RECT 1.770 4.520 2.140 4.660 ;
      RECT 1.540 4.520 1.910 4.660 ;
      RECT 1.540 4.180 1.680 4.660 ;
      RECT 0.620 1.800 0.760 2.280 ;
      RECT 0.620 1.460 0.760 1.940 ;
      RECT 0.620 1.120 0.760 1.600 ;
      RECT 0.620 0.780 0.760 1.260 ;
      RECT 2.385 1.075 2.675 1.305 ;
      RECT 1.465 4.135 1.755 4.365 ;
      RECT 0.545 2.095 0.835 2.325 ;
      RECT 0.545 0.735 0.835 0.965 ;
      RECT 0.620 4.180 0.760 4.320 ;
      RECT 2.000 1.460 2.140 1.600 ;
      RECT 2.000 2.480 2.140 2.620 ;
      RECT 2.460 2.480 2.600 2.620 ;
      RECT 1.540 1.120 1.680 1.260 ;
      RECT 0.620 3.840 0.760 3.980 ;
      RECT 2.000 2.140 2.140 2.280 ;
      RECT 2.000 1.120 2.140 1.260 ;
      RECT 1.540 0.780 1.680 0.920 ;
      RECT 2.230 2.480 2.370 2.620 ;
      RECT 0.620 4.520 0.760 4.660 ;
      RECT 1.770 1.120 1.910 1.260 ;
      RECT 0.620 3.500 0.760 3.640 ;
      RECT 2.000 1.800 2.140 1.940 ;
      RECT 2.460 2.820 2.600 2.960 ;
      RECT 0.620 3.500 0.760 3.980 ;
      RECT 0.620 3.840 0.760 4.320 ;
      RECT 0.620 4.180 0.760 4.660 ;
      RECT 2.460 2.480 2.600 2.960 ;
      RECT 2.230 2.480 2.600 2.620 ;
      RECT 2.000 2.480 2.370 2.620 ;
      RECT 2.000 2.140 2.140 2.620 ;
      RECT 2.000 1.800 2.140 2.280 ;
      RECT 2.000 1.460 2.140 1.940 ;
      RECT 2.000 1.120 2.140 1.600 ;
      RECT 1.770 1.120 2.140 1.260 ;
      RECT 1.540 1.120 1.910 1.260 ;
      RECT 1.540 0.780 1.680 1.260 ;
      RECT 0.545 3.455 0.835 3.685 ;
      RECT 0.545 4.475 0.835 4.705 ;
      RECT 2.385 2.775 2.675 3.005 ;
      RECT 1.465 0.735 1.755 0.965 ;
      RECT 1.465 4.815 1.755 5.045 ;
      RECT 3.765 4.815 4.055 5.045 ;
      RECT 3.765 0.395 4.055 0.625 ;
      RECT 1.220 3.160 1.310 3.300 ;
      RECT 1.450 3.160 1.540 3.300 ;
      RECT 1.220 2.480 1.310 2.620 ;
      RECT 1.450 2.480 1.540 2.620 ;
      RECT 2.140 3.160 2.230 3.300 ;
      RECT 2.370 3.160 2.460 3.300 ;
      RECT 2.600 3.160 2.690 3.300 ;
      RECT 2.830 3.160 2.920 3.300 ;
      RECT 1.680 2.820 1.770 2.960 ;
      RECT 3.290 3.160 3.380 3.300 ;
      RECT 3.060 3.160 3.150 3.300 ;
      RECT 3.520 3.160 3.610 3.300 ;
      RECT 3.750 3.160 3.840 3.300 ;
      RECT 1.680 3.160 1.770 3.300 ;
      RECT 1.910 3.160 2.000 3.300 ;
      RECT 1.680 2.820 1.695 2.960 ;
      RECT 1.680 2.775 1.695 2.960 ;
      RECT 1.680 2.820 1.695 3.005 ;
      RECT 3.290 0.780 3.380 0.920 ;
      RECT 3.520 0.780 3.610 0.920 ;
      RECT 3.290 3.500 3.380 3.640 ;
      RECT 3.060 3.500 3.150 3.640 ;
      RECT 3.290 3.500 3.305 3.640 ;
      RECT 2.830 0.780 2.920 0.920 ;
      RECT 3.060 0.780 3.150 0.920 ;
      RECT 1.910 3.500 2.000 3.640 ;
      RECT 2.140 3.500 2.230 3.640 ;
      RECT 1.985 3.500 2.000 3.640 ;
      RECT 2.370 3.500 2.460 3.640 ;
      RECT 2.600 3.500 2.690 3.640 ;
      RECT 2.140 0.780 2.230 0.920 ;
      RECT 2.370 0.780 2.460 0.920 ;
      RECT 2.215 0.780 2.230 0.920 ;
      RECT 2.600 0.780 2.690 0.920 ;
      RECT 2.830 3.500 2.920 3.640 ;
      RECT 4.210 4.180 4.300 4.320 ;
      RECT 3.290 4.520 3.380 4.660 ;
      RECT 3.060 4.520 3.150 4.660 ;
      RECT 3.290 1.800 3.380 1.940 ;
      RECT 3.520 1.800 3.610 1.940 ;
      RECT 1.680 4.520 1.770 4.660 ;
      RECT 3.060 1.800 3.150 1.940 ;
      RECT 2.600 1.120 2.690 1.260 ;
      RECT 2.830 1.120 2.920 1.260 ;
      RECT 2.675 1.120 2.690 1.260 ;
      RECT 3.750 1.800 3.840 1.940 ;
      RECT 3.980 1.800 4.070 1.940 ;
      RECT 4.210 1.800 4.300 1.940 ;
      RECT 1.910 4.520 2.000 4.660 ;
      RECT 2.140 4.520 2.230 4.660 ;
      RECT 2.370 4.520 2.460 4.660 ;
      RECT 2.600 4.520 2.690 4.660 ;
      RECT 3.520 4.180 3.610 4.320 ;
      RECT 3.750 4.180 3.840 4.320 ;
      RECT 2.830 4.520 2.920 4.660 ;
      RECT 3.980 4.180 4.070 4.320 ;
      RECT 2.140 2.480 2.230 2.620 ;
      RECT 2.370 2.480 2.460 2.620 ;
      RECT 1.680 1.120 1.770 1.260 ;
      RECT 1.910 1.120 2.000 1.260 ;
  END
END alduo__cplxor2_dd_1
