# A line that the reader does not know, inside a PIN block
MACRO garbled_line
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  END P
END garbled_line
