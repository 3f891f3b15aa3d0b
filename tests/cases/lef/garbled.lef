VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO garbled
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
            RECT 0.805 1.210 1.000 ;
    END
END garbled
END LIBRARY
