VERSION 5.7 ;
SITE lifta_hv
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.480 BY 4.070 ;
END lifta_hv
END LIBRARY
