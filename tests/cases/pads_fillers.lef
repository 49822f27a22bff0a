VERSION 5.8 ;
MACRO pad_a
    CLASS PAD INOUT ;
    SIZE 80.000 BY 180.000 ;
  PIN c2p
    PORT
      LAYER Metal2 ;
        RECT 18.330 178.090 18.620 180.000 ;
      LAYER Metal3 ;
        RECT 18.225 179.710 18.725 180.000 ;
    END
  END c2p
  PIN inner
    PORT
      LAYER Metal2 ;
        RECT 30.000 100.000 30.290 120.000 ;
    END
  END inner
END pad_a
MACRO pad_b
    CLASS PAD POWER ;
    SIZE 80.000 BY 180.000 ;
END pad_b
MACRO filler_odd
    CLASS PAD SPACER ;
    SIZE 5.000 BY 180.000 ;
END filler_odd
MACRO corner
    CLASS PAD SPACER ;
    SIZE 180.000 BY 180.000 ;
END corner
END LIBRARY
