VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO hfo_buf_6
    CLASS CORE  ;
    FOREIGN hfo_buf_6 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.28 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 2.1204 LAYER Metal1 ;
        PORT 
            LAYER Metal1 ;
                RECT 2.17 0.69 2.43 1.39 ; 
                RECT 3.19 0.69 3.45 1.39 ; 
                RECT 4.21 0.69 4.47 1.39 ; 
                RECT 2.17 1.96 2.43 3.14 ; 
                RECT 3.19 1.96 3.45 3.14 ; 
                RECT 4.21 1.96 4.47 3.14 ; 
                RECT 2.17 1.18 4.47 1.39 ; 
                RECT 2.17 1.96 4.47 2.17 ; 
                RECT 4.21 1.18 4.47 2.17 ; 
        END 
    END X 
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAMODEL OXIDE1 ; 
        ANTENNAGATEAREA 0.6045 LAYER Metal1 ;
        PORT 
            LAYER Metal1 ;
                RECT 0.09 1.57 1.165 1.78 ; 
        END 
    END A 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.56 5.28 4 ; 
                RECT 0.64 2.35 0.9 3.78 ; 
                RECT 1.66 2.35 1.92 3.78 ; 
                RECT 2.68 2.35 2.94 3.78 ; 
                RECT 3.7 2.35 3.96 3.78 ; 
                RECT 4.72 2.2 4.98 3.78 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 5.28 0.22 ; 
                RECT 0.64 0 0.9 0.76 ; 
                RECT 1.66 0 1.92 0.95 ; 
                RECT 2.68 0 2.94 0.95 ; 
                RECT 3.7 0 3.96 0.95 ; 
                RECT 4.72 0 4.98 1.29 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.15 0.5 1.41 1.39 ; 
            RECT 0.13 1.96 0.39 2.8 ; 
            RECT 1.15 1.96 1.41 2.8 ; 
            RECT 0.09 1.18 1.605 1.39 ; 
            RECT 0.09 1.96 1.605 2.17 ; 
            RECT 1.345 1.18 1.605 2.17 ; 
            RECT 1.345 1.57 4.03 1.78 ; 
    END 
END hfo_buf_6 
END LIBRARY 

