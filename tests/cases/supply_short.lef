VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO supply_short
  CLASS BLOCK ;
  FOREIGN supply_short ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 80.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 20.000 5.000 22.000 24.800 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 40.000 5.000 42.000 24.800 ;
    END
  END vss
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 100.000 80.000 ;
      LAYER met2 ;
        RECT 0.000 0.000 100.000 80.000 ;
      LAYER met3 ;
        RECT 0.000 0.000 100.000 80.000 ;
      LAYER met4 ;
        RECT 0.000 50.000 100.000 80.000 ;
        RECT 50.000 0.000 100.000 50.000 ;
      LAYER met5 ;
        RECT 0.000 50.000 100.000 80.000 ;
  END
END supply_short
END LIBRARY
