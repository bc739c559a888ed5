VERSION 5.7 ;
MACRO bowvane_macro
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 200.000 BY 100.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT 0.000 0.000 5.000 100.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.000 40.000 4.600 43.500 ;
    END
    PORT
      LAYER met2 ;
        RECT 195.000 0.000 200.000 30.000 ;
    END
  END VSS
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.950000 ;
    PORT
      LAYER met4 ;
        RECT 120.000 0.000 120.800 6.000 ;
    END
  END PD
  PIN GS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 122.000 0.000 122.800 6.000 ;
    END
  END GS
  PIN RFIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 45.000 1.000 53.000 ;
    END
  END RFIN
  PIN TANK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 90.000 99.000 96.600 100.000 ;
    END
  END TANK
  PIN RFOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 199.000 45.000 200.000 53.000 ;
    END
  END RFOUT
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 200.000 100.000 ;
  END
END bowvane_macro
END LIBRARY
