VERSION 5.7 ;
MACRO lifta_hv__inv_1
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.440 BY 4.070 ;
    SITE lifta_hv ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
    END Y
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
    END VPWR
END lifta_hv__inv_1
END LIBRARY
