# A small LEF with known pins (written for tests/test_pins.py)
VERSION 5.7 ;
MACRO kunzite_bias
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 40.000 10.000 42.400 50.000 ;
    END
  END vdd
  PIN isnk0
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 10.000 49.400 10.400 50.000 ;
    END
  END isnk0
  PIN trim0
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 20.840 12.000 21.160 ;
    END
  END trim0
  PIN isrc0
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 99.600 30.000 100.000 30.400 ;
    END
  END isrc0
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 100.000 50.000 ;
  END
END kunzite_bias
