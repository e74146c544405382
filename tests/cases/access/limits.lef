# Pin P has one track point, (0.690, 1.530). The via's met1 pad spans x 0.545 to 0.835 and y 1.415 to 1.645.
# The wire north ends at y 2.020, south at 1.040, east at x 1.180 and west at 0.200.

# Side and bottom bars 0.140 from the pad, so only the wire north can leave
MACRO boxed_in
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.100 1.000 0.405 2.500 ;
      RECT 0.975 1.000 1.300 2.500 ;
      RECT 0.100 0.700 1.300 1.275 ;
      RECT 0.100 2.155 1.300 2.500 ;
  END
END boxed_in

MACRO just_free
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.100 1.000 0.405 2.500 ;
      RECT 0.975 1.000 1.300 2.500 ;
      RECT 0.100 0.700 1.300 1.275 ;
      RECT 0.100 2.160 1.300 2.500 ;
  END
END just_free

# The bar above is a power pin instead of OBS
MACRO rail_close
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  PIN VPWR
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.155 1.840 2.500 ;
    END
  END VPWR
  OBS
    LAYER met1 ;
      RECT 0.100 1.000 0.405 2.100 ;
      RECT 0.975 1.000 1.300 2.100 ;
      RECT 0.100 0.700 1.300 1.275 ;
  END
END rail_close

MACRO rail_free
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  PIN VPWR
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.160 1.840 2.500 ;
    END
  END VPWR
  OBS
    LAYER met1 ;
      RECT 0.100 1.000 0.405 2.100 ;
      RECT 0.975 1.000 1.300 2.100 ;
      RECT 0.100 0.700 1.300 1.275 ;
  END
END rail_free

# Side bars only; the pad is what they limit
MACRO pad_close
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.100 1.000 0.410 2.500 ;
      RECT 0.970 1.000 1.300 2.500 ;
  END
END pad_close

MACRO pad_free
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.100 1.000 0.405 2.500 ;
      RECT 0.975 1.000 1.300 2.500 ;
  END
END pad_free

# East, west and south blocked; a plate off the end of the wire north, 0.100 to the side and 0.097 or 0.099
# above it (0.1393 or 0.1407 apart)
MACRO corner_close
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.000 1.400 0.150 1.660 ;
      RECT 1.230 1.400 1.500 1.660 ;
      RECT 0.100 0.700 1.300 1.100 ;
      RECT 0.860 2.117 1.300 2.500 ;
  END
END corner_close

MACRO corner_clear
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.000 1.400 0.150 1.660 ;
      RECT 1.230 1.400 1.500 1.660 ;
      RECT 0.100 0.700 1.300 1.100 ;
      RECT 0.860 2.119 1.300 2.500 ;
  END
END corner_clear

# The pin's li1 is 0.005 short of holding the cut at x 0.605
MACRO cut_off_pin
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.610 1.445 0.775 1.615 ;
    END
  END P
END cut_off_pin

# The cut lies on two li1 rectangles that meet at x 0.690
MACRO cut_on_two_rects
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.690 1.615 ;
        RECT 0.690 1.445 0.775 1.615 ;
    END
  END P
END cut_on_two_rects

# West, north and south blocked; the wire east ends exactly at the outline, or 0.005 past it
MACRO outline_edge
  SIZE 1.180 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.100 1.000 0.405 2.500 ;
      RECT 0.100 0.700 1.180 1.275 ;
      RECT 0.100 1.785 1.180 2.500 ;
  END
END outline_edge

MACRO outline_past
  SIZE 1.175 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.100 1.000 0.405 2.500 ;
      RECT 0.100 0.700 1.175 1.275 ;
      RECT 0.100 1.785 1.175 2.500 ;
  END
END outline_past

# East and west blocked; north clears its bar by 0.300 and south by 0.200, then the other way round
MACRO north_wider
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.000 1.400 0.150 1.660 ;
      RECT 1.230 1.400 1.500 1.660 ;
      RECT 0.100 2.320 1.300 2.500 ;
      RECT 0.100 0.700 1.300 0.840 ;
  END
END north_wider

MACRO south_wider
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.000 1.400 0.150 1.660 ;
      RECT 1.230 1.400 1.500 1.660 ;
      RECT 0.100 2.220 1.300 2.500 ;
      RECT 0.100 0.600 1.300 0.740 ;
  END
END south_wider

# East, west and south blocked; two plates above the wire north, 0.200 and 0.250 clear of it, listed
# nearer first and then nearer last
MACRO nearer_first
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.000 1.400 0.150 1.660 ;
      RECT 1.230 1.400 1.500 1.660 ;
      RECT 0.100 0.700 1.300 1.100 ;
      RECT 0.600 2.220 0.650 2.500 ;
      RECT 0.700 2.270 0.800 2.500 ;
  END
END nearer_first

MACRO nearer_last
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
  OBS
    LAYER met1 ;
      RECT 0.000 1.400 0.150 1.660 ;
      RECT 1.230 1.400 1.500 1.660 ;
      RECT 0.100 0.700 1.300 1.100 ;
      RECT 0.700 2.270 0.800 2.500 ;
      RECT 0.600 2.220 0.650 2.500 ;
  END
END nearer_last
