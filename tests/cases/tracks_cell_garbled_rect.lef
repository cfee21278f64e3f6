# Track check case, a row cell with a RECT of three numbers
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tracks_garbled
  CLASS CORE ;
  FOREIGN tracks_garbled ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ebtaper_hvsite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.720 3.000 0.980 ;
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
END tracks_garbled
END LIBRARY
