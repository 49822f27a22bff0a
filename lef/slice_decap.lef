# slice_decap abstract, written by driverslice.views.lef from the built GDS; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO slice_decap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN slice_decap 0 0 ;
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
  PIN p2c
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.830 0.000 60.120 7.980 ;
    END
  END p2c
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
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 7.980 ;
    LAYER Metal2 ;
      RECT 1.120 0.330 1.410 1.030 ;
      RECT 3.120 0.330 3.410 1.030 ;
      RECT 5.120 0.330 5.410 1.030 ;
      RECT 7.120 0.330 7.410 1.030 ;
      RECT 9.120 0.330 9.410 1.030 ;
      RECT 11.120 0.330 11.410 1.030 ;
      RECT 13.120 0.330 13.410 1.030 ;
      RECT 15.120 0.330 15.410 1.030 ;
      RECT 17.120 0.330 17.410 1.030 ;
      RECT 19.120 0.330 19.410 1.030 ;
      RECT 23.120 0.330 23.410 1.030 ;
      RECT 25.120 0.330 25.410 1.030 ;
      RECT 27.120 0.330 27.410 1.030 ;
      RECT 29.120 0.330 29.410 1.030 ;
      RECT 31.120 0.330 31.410 1.030 ;
      RECT 33.120 0.330 33.410 1.030 ;
      RECT 35.120 0.330 35.410 1.030 ;
      RECT 37.120 0.330 37.410 1.030 ;
      RECT 39.120 0.330 39.410 1.030 ;
      RECT 41.120 0.330 41.410 1.030 ;
      RECT 43.120 0.330 43.410 1.030 ;
      RECT 45.120 0.330 45.410 1.030 ;
      RECT 47.120 0.330 47.410 1.030 ;
      RECT 49.120 0.330 49.410 1.030 ;
      RECT 51.120 0.330 51.410 1.030 ;
      RECT 53.120 0.330 53.410 1.030 ;
      RECT 55.120 0.330 55.410 1.030 ;
      RECT 57.120 0.330 57.410 1.030 ;
      RECT 59.120 0.330 59.410 1.030 ;
      RECT 61.120 0.330 61.410 1.030 ;
      RECT 63.120 0.330 63.410 1.030 ;
      RECT 65.120 0.330 65.410 1.030 ;
      RECT 67.120 0.330 67.410 1.030 ;
      RECT 69.120 0.330 69.410 1.030 ;
      RECT 71.120 0.330 71.410 1.030 ;
      RECT 73.120 0.330 73.410 1.030 ;
      RECT 75.120 0.330 75.410 1.030 ;
      RECT 77.120 0.330 77.410 1.030 ;
      RECT 79.120 0.330 79.410 1.030 ;
      RECT 1.120 5.990 1.410 6.690 ;
      RECT 3.120 5.990 3.410 6.690 ;
      RECT 5.120 5.990 5.410 6.690 ;
      RECT 7.120 5.990 7.410 6.690 ;
      RECT 9.120 5.990 9.410 6.690 ;
      RECT 11.120 5.990 11.410 6.690 ;
      RECT 13.120 5.990 13.410 6.690 ;
      RECT 15.120 5.990 15.410 6.690 ;
      RECT 17.120 5.990 17.410 6.690 ;
      RECT 19.120 5.990 19.410 6.690 ;
      RECT 23.120 5.990 23.410 6.690 ;
      RECT 25.120 5.990 25.410 6.690 ;
      RECT 27.120 5.990 27.410 6.690 ;
      RECT 29.120 5.990 29.410 6.690 ;
      RECT 31.120 5.990 31.410 6.690 ;
      RECT 33.120 5.990 33.410 6.690 ;
      RECT 35.120 5.990 35.410 6.690 ;
      RECT 37.120 5.990 37.410 6.690 ;
      RECT 39.120 5.990 39.410 6.690 ;
      RECT 41.120 5.990 41.410 6.690 ;
      RECT 43.120 5.990 43.410 6.690 ;
      RECT 45.120 5.990 45.410 6.690 ;
      RECT 47.120 5.990 47.410 6.690 ;
      RECT 49.120 5.990 49.410 6.690 ;
      RECT 51.120 5.990 51.410 6.690 ;
      RECT 53.120 5.990 53.410 6.690 ;
      RECT 55.120 5.990 55.410 6.690 ;
      RECT 57.120 5.990 57.410 6.690 ;
      RECT 59.120 5.990 59.410 6.690 ;
      RECT 61.120 5.990 61.410 6.690 ;
      RECT 63.120 5.990 63.410 6.690 ;
      RECT 65.120 5.990 65.410 6.690 ;
      RECT 67.120 5.990 67.410 6.690 ;
      RECT 69.120 5.990 69.410 6.690 ;
      RECT 71.120 5.990 71.410 6.690 ;
      RECT 73.120 5.990 73.410 6.690 ;
      RECT 75.120 5.990 75.410 6.690 ;
      RECT 77.120 5.990 77.410 6.690 ;
      RECT 79.120 5.990 79.410 6.690 ;
    LAYER Metal4 ;
      RECT 9.500 0.000 10.500 7.980 ;
      RECT 69.500 0.000 70.500 7.980 ;
  END
END slice_decap
END LIBRARY
