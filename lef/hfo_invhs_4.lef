VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO hfo_invhs_4
    CLASS CORE  ;
    FOREIGN hfo_invhs_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.88 BY 3.78 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 1.1464 LAYER Metal1 ;
        PORT 
            LAYER Metal1 ;
                RECT 1.47 0.5 1.73 1.51 ; 
                RECT 0.96 2.08 1.22 3.02 ; 
                RECT 1.98 2.08 2.24 3.02 ; 
                RECT 1.47 1.3 1.73 1.51 ; 
                RECT 0.96 2.08 2.24 2.29 ; 
                RECT 1.47 1.3 1.73 2.29 ; 
        END 
    END Y 
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAMODEL OXIDE1 ; 
        ANTENNAGATEAREA 0.7228 LAYER Metal1 ;
        PORT 
            LAYER Metal1 ;
                RECT 0.09 1.69 1.165 1.9 ; 
        END 
    END A 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.56 2.88 4 ; 
                RECT 0.45 2.08 0.71 3.78 ; 
                RECT 1.47 2.47 1.73 3.78 ; 
                RECT 2.49 2.08 2.75 3.78 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 2.88 0.22 ; 
                RECT 0.96 0 1.22 0.76 ; 
        END 
    END VSS 
END hfo_invhs_4 
END LIBRARY 

