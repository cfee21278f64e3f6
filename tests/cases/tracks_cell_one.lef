# Track check case, a row cell whose pin A holds exactly one crossing of the
# Metal1 and Metal2 tracks, on its left edge
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tracks_one
  CLASS CORE ;
  FOREIGN tracks_one ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ebtaper_hvsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.720 3.000 0.980 3.700 ;
    END
  END A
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
END tracks_one
END LIBRARY
