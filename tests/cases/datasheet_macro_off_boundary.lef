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
        RECT 90 30 95 33.5 ;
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
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 70 0 71.5 1.3 ;
    END
  END vss
  OBS
    LAYER met3 ;
      RECT 0 0 100 50 ;
  END
END hammer_pole

END LIBRARY
