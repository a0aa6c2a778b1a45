VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO supply_no_vss
  CLASS BLOCK ;
  FOREIGN supply_no_vss ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 80.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 20.000 5.000 22.000 45.000 ;
    END
  END vdd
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
END supply_no_vss
END LIBRARY
