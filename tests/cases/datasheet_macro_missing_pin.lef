VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hammer_pole
  CLASS BLOCK ;
  FOREIGN hammer_pole 0 0 ;
  ORIGIN 0 0 ;
  SIZE 100 BY 50 ;
  SYMMETRY X Y ;
  PIN vin
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 10 1.3 12 ;
    END
  END vin
  PIN vout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 98.7 30 100 33.5 ;
    END
  END vout
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 40 48.7 42 50 ;
    END
  END vdd
  OBS
    LAYER met3 ;
      RECT 0 0 100 50 ;
  END
END hammer_pole

END LIBRARY
