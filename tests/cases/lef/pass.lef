VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO pass
  CLASS BLOCK ;
  FOREIGN pass ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 10.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 4.000 2.000 6.000 ;
    END
  END a
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 8.000 8.000 12.000 10.000 ;
    END
  END vdd
  OBS
      LAYER Metal4 ;
        RECT 0.000 0.000 20.000 10.000 ;
      LAYER Metal5 ;
        RECT 2.210 0.000 20.000 7.790 ;
  END
END pass
END LIBRARY
