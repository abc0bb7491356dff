VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO hfo_inv_3
    CLASS CORE  ;
    FOREIGN hfo_inv_3 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.4 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 1.3392 LAYER Metal1 ;
        PORT 
            LAYER Metal1 ;
                RECT 0.64 0.5 0.9 1.42 ; 
                RECT 1.66 0.5 1.92 1.42 ; 
                RECT 0.64 1.99 0.9 3.14 ; 
                RECT 1.66 1.99 1.92 3.14 ; 
                RECT 0.64 1.21 1.92 1.42 ; 
                RECT 0.64 1.99 1.92 2.2 ; 
                RECT 1.345 1.21 1.605 2.2 ; 
        END 
    END Y 
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAMODEL OXIDE1 ; 
        ANTENNAGATEAREA 0.7254 LAYER Metal1 ;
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
                RECT 0 3.56 2.4 4 ; 
                RECT 0.13 2.2 0.39 3.78 ; 
                RECT 1.15 2.38 1.41 3.78 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 2.4 0.22 ; 
                RECT 0.13 0 0.39 1.1 ; 
                RECT 1.15 0 1.41 0.76 ; 
        END 
    END VSS 
END hfo_inv_3 
END LIBRARY 

