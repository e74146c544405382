# PIN P runs into PIN Q without its END
MACRO garbled_no_end
  SIZE 1.840 BY 5.440 ;
  PIN P
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.615 ;
    END
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 1.615 ;
    END
  END Q
END garbled_no_end
