# Template loader case, made from the io LEF excerpt in tests/fixtures
VERSION 5.7 ;

MACRO sg13g2_Filler200
    CLASS PAD SPACER ;
    ORIGIN 0.000 0.000 ;
    FOREIGN sg13g2_Filler200 0.000 0.000 ;
    SIZE 1.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
END sg13g2_Filler200

END LIBRARY
