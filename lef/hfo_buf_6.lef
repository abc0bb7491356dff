VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO hfo_buf_6
    CLASS CORE  ;
    FOREIGN hfo_buf_6 0 0 ;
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
                RECT 1.86 0.5 2.12 1.42 ; 
                RECT 2.88 0.5 3.14 1.42 ; 
                RECT 3.9 0.5 4.16 1.42 ; 
                RECT 1.86 1.99 2.12 3.14 ; 
                RECT 2.88 1.99 3.14 3.14 ; 
                RECT 3.9 1.99 4.16 3.14 ; 
                RECT 1.86 1.21 4.16 1.42 ; 
                RECT 1.86 1.99 4.16 2.2 ; 
                RECT 3.825 1.21 4.085 2.2 ; 
        END 
    END X 
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAMODEL OXIDE1 ; 
        ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
        PORT 
            LAYER Metal1 ;
                RECT 0.09 1.6 1.165 1.81 ; 
        END 
    END A 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.56 4.8 4 ; 
                RECT 0.33 2.2 0.59 3.78 ; 
                RECT 1.35 2.38 1.61 3.78 ; 
                RECT 2.37 2.38 2.63 3.78 ; 
                RECT 3.39 2.38 3.65 3.78 ; 
                RECT 4.41 2.2 4.67 3.78 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 4.8 0.22 ; 
                RECT 0.33 0 0.59 1.1 ; 
                RECT 1.35 0 1.61 0.76 ; 
                RECT 2.37 0 2.63 0.76 ; 
                RECT 3.39 0 3.65 0.76 ; 
                RECT 4.41 0 4.67 1.1 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.84 0.5 1.1 1.42 ; 
            RECT 0.84 1.99 1.1 3.14 ; 
            RECT 0.84 1.21 1.605 1.42 ; 
            RECT 0.84 1.99 1.605 2.2 ; 
            RECT 1.345 1.21 1.605 2.2 ; 
            RECT 1.345 1.6 1.75 1.81 ; 
    END 
END hfo_buf_6 
END LIBRARY 

