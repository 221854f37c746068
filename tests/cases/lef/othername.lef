VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO othername
  CLASS BLOCK ;
  FOREIGN othername ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.000 BY 2.000 ;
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
END othername
END LIBRARY
