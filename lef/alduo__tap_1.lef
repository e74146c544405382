MACRO alduo__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN alduo__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE alduo_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.480 0.460 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.960 0.460 5.920 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.145 0.495 0.315 0.825 ;
      RECT 0.145 3.175 0.315 4.525 ;
      RECT 0.145 0.425 0.315 1.000 ;
      RECT 0.145 3.000 0.315 5.015 ;
      RECT 0.145 0.425 0.315 0.595 ;
      RECT 0.145 4.845 0.315 5.015 ;
    LAYER met1 ;
      RECT 0.085 0.395 0.375 0.625 ;
      RECT 0.085 4.815 0.375 5.045 ;
  END
END alduo__tap_1
