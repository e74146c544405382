# A RECT with three values
MACRO garbled_rect
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 ;
    END
  END P
END garbled_rect
