VERSION 5.8 ;
MACRO slice_rail
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 80.000 BY 7.980 ;
  PIN c2p
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.330 0.000 18.620 7.980 ;
    END
  END c2p
  PIN c2p_en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.380 0.000 21.670 7.980 ;
    END
  END c2p_en
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.920 80.000 7.740 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.240 80.000 1.140 ;
    END
  END VSS
END slice_rail
END LIBRARY
