VERSION 5.7 ;
MACRO lifta_hv__tap_1
    CLASS CORE WELLTAP ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.960 BY 4.070 ;
    SITE lifta_hv ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
    END VPWR
END lifta_hv__tap_1
END LIBRARY
