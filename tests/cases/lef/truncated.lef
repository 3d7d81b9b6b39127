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
        RECT