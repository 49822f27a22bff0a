VERSION 5.8 ;
MACRO pad_wide
    CLASS PAD INOUT ;
    SIZE 90.000 BY 180.000 ;
  PIN c2p
    PORT
      LAYER Metal2 ;
        RECT 18.330 178.090 18.620 180.000 ;
    END
  END c2p
END pad_wide
MACRO pad_narrow
    CLASS PAD POWER ;
    SIZE 80.000 BY 180.000 ;
END pad_narrow
MACRO filler_odd
    CLASS PAD SPACER ;
    SIZE 5.000 BY 180.000 ;
END filler_odd
END LIBRARY
