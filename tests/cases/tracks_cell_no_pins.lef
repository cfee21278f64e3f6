# Track check case, a row cell with supply pins alone
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tracks_no_pins
  CLASS CORE ;
  FOREIGN tracks_no_pins ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ebtaper_hvsite ;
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
END tracks_no_pins
END LIBRARY
