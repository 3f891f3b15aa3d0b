VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO clear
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
            RECT 0.805 1.210 1.000 2.120 ;
        LAYER li1 ;
            RECT 0.400 1.210 0.635 2.120 ;
        LAYER li1 ;
            RECT 0.635 2.120 0.805 2.500 ;
        LAYER li1 ;
            RECT 0.635 0.900 0.805 1.210 ;
        LAYER met1 ;
            RECT 0.635 1.210 0.805 2.120 ;
    END
END clear
END LIBRARY
