VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO polygon
    CLASS CORE ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.440 BY 4.070 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.635 1.210 0.805 2.120 ;
        END
    END A
    OBS
        LAYER li1 ;
            POLYGON 0.0 0.0 0.1 0.0 0.1 0.1 ;
    END
END polygon
END LIBRARY
