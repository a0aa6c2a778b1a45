VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO supply_corner
  CLASS BLOCK ;
  FOREIGN supply_corner ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 80.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 3.750 0.000 4.250 29.750 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 5.300 0.000 5.700 30.860 ;
    END
  END vss
  OBS
      LAYER met1 ;
        RECT 6.000 0.000 100.000 80.000 ;
      LAYER met2 ;
        RECT 6.000 0.000 100.000 80.000 ;
        RECT 5.300 31.140 100.000 80.000 ;
      LAYER met3 ;
        RECT 1.215 30.150 100.000 80.000 ;
        RECT 1.215 2.250 3.350 30.150 ;
        RECT 4.650 2.250 100.000 30.150 ;
      LAYER met4 ;
        RECT 1.235 0.000 100.000 80.000 ;
      LAYER met5 ;
        RECT 4.075 24.240 100.000 80.000 ;
  END
END supply_corner
END LIBRARY
