VERSION 5.7 ;
MACRO ldo
  CLASS BLOCK ;
  SIZE 186.250 BY 281.140 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 0.000 5.000 74.300 ;
    END
  END VSS
  PIN VIN
    DIRECTION INOUT ;
    PORT
      LAYER TopMetal1 ;
        RECT 177.000 60.760 183.000 186.390 ;
    END
  END VIN
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 125.500 69.300 133.500 79.580 ;
    END
  END VOUT
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 118.750 73.050 186.250 73.550 ;
    END
  END VREF
  OBS
      LAYER Metal4 ;
        RECT 0.000 0.000 186.250 72.840 ;
      LAYER TopMetal1 ;
        RECT 6.640 0.000 186.250 59.120 ;
      LAYER TopMetal2 ;
        RECT 0.000 0.000 186.250 281.140 ;
  END
END ldo
END LIBRARY
