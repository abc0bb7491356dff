VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO hfo_clkbuf_6
    CLASS CORE  ;
    FOREIGN hfo_clkbuf_6 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.8 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 2.1204 LAYER Metal1 ;
        PORT 
            LAYER Metal1 ;
                RECT 2.365 0.5 2.625 1.39 ; 
                RECT 3.385 0.5 3.645 1.39 ; 
                RECT 1.855 1.96 2.115 3.02 ; 
                RECT 2.875 1.96 3.135 3.02 ; 
                RECT 3.895 1.96 4.155 3.02 ; 
                RECT 2.365 1.18 3.645 1.39 ; 
                RECT 1.855 1.96 4.155 2.17 ; 
                RECT 2.81 1.18 3.07 2.17 ; 
        END 
    END X 
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAMODEL OXIDE1 ; 
        ANTENNAGATEAREA 0.3627 LAYER Metal1 ;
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
                RECT 0 3.56 4.8 4 ; 
                RECT 0.325 2.08 0.585 3.78 ; 
                RECT 1.345 2.35 1.605 3.78 ; 
                RECT 2.365 2.35 2.625 3.78 ; 
                RECT 3.385 2.35 3.645 3.78 ; 
                RECT 4.405 2.08 4.665 3.78 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 4.8 0.22 ; 
                RECT 0.835 0 1.095 1.17 ; 
                RECT 1.855 0 2.115 1.1 ; 
                RECT 2.875 0 3.135 0.76 ; 
                RECT 3.895 0 4.155 1.1 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.345 0.57 1.605 1.39 ; 
            RECT 0.835 1.96 1.095 2.68 ; 
            RECT 1.345 1.18 1.605 1.39 ; 
            RECT 0.835 1.96 1.605 2.17 ; 
            RECT 1.345 1.18 1.605 2.17 ; 
            RECT 1.345 1.57 1.745 1.78 ; 
    END 
END hfo_clkbuf_6 
END LIBRARY 

