VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO osaline
  CLASS BLOCK ;
  FOREIGN osaline ;
  ORIGIN 0.000 0.000 ;
  SIZE 281.000 BY 175.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 10.000 2.000 10.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.000 15.000 2.000 15.300 ;
    END
  END VSS
  PIN IOUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 20.000 2.000 20.300 ;
    END
  END IOUT
  PIN VREF
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 25.000 2.000 25.300 ;
    END
  END VREF
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 30.000 2.000 30.300 ;
    END
  END TRIM3
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 35.000 2.000 35.300 ;
    END
  END TRIM2
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 40.000 2.000 40.300 ;
    END
  END TRIM1
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 45.000 2.000 45.300 ;
    END
  END TRIM0
  PIN IOUT2
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 50.000 2.000 50.300 ;
  END IOUT2
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 55.000 2.000 55.300 ;
    END
  END EN
  PIN ICLK
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 60.000 2.000 60.300 ;
    END
  END ICLK
  OBS
      LAYER met1 ;
        RECT 7.125 6.000 275.300 165.600 ;
  END
END osaline
END LIBRARY
