VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  FOREIGN block ;
  ORIGIN 10.000 0.000 ;
  SIZE 20.000 BY 30.000 ;
  PIN avdd
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT -10.000 20.000 -7.000 24.000 ;
    END
  END avdd
  PIN avss
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 7.000 20.000 10.000 24.000 ;
    END
  END avss
  PIN in
    ANTENNAGATEAREA 12.000000 ;
    PORT
      LAYER Metal4 ;
        RECT -2.400 28.000 -1.6OO 30.000 ;
    END
  END in
  PIN out
    ANTENNADIFFAREA 4.000000 ;
    PORT
      LAYER Metal4 ;
        RECT 1.600 0.000 2.400 2.000 ;
    END
  END out
  OBS
      LAYER Metal3 ;
        RECT -9.500 0.500 9.500 29.500 ;
      LAYER Metal4 ;
        RECT -9.500 0.500 -4.000 19.500 ;
        RECT -2.400 2.500 1.600 27.500 ;
  END
END block

END LIBRARY
