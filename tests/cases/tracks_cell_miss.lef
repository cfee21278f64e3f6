# Track check case, a row cell whose pins A, B and Y each miss every crossing of
# the Metal1 and Metal2 tracks by one grid step, and whose pin C holds one
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tracks_miss
  CLASS CORE ;
  FOREIGN tracks_miss ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ebtaper_hvsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.600 2.900 1.000 3.800 ;
      LAYER Metal1 ;
        RECT 0.725 3.000 0.985 3.700 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 3.365 0.360 3.775 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 4.000 0.360 4.300 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 0.425 1.300 0.835 ;
        RECT 0.725 0.700 1.195 1.000 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.320 1.440 7.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 1.440 7.560 ;
  END
END tracks_miss
END LIBRARY
