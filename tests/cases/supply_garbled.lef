VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO supply_garbled
  CLASS BLOCK ;
  SIZE 100.000 BY 8O.000 ;
  PIN vdd
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 20.000 5.000 22.000 45.000 ;
    END
  END vdd
END supply_garbled
END LIBRARY
