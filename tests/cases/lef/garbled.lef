VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO lefcase
  CLASS BLOCK ;
  FOREIGN lefcase ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.000 BY ;
  PIN A
    PORT
      LAYER Metal3 ;
        RECT 0.200 0.200 0.800 1.800 ;
    END
  END A
  OBS
      LAYER Metal1 ;
        RECT 1.000 0.200 3.800 1.800 ;
  END
END lefcase
END LIBRARY
