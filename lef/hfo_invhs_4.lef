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
        PORT 
            LAYER Metal1 ;
                RECT 1.66 0.5 1.92 1.51 ; 
                RECT 0.64 2.08 0.9 3.02 ; 
                RECT 1.66 2.08 1.92 3.02 ; 
                RECT 1.66 1.3 1.92 1.51 ; 
                RECT 0.64 2.08 1.92 2.29 ; 
                RECT 1.66 1.3 1.92 2.29 ; 
        END 
    END Y 
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.22 1.69 1.465 1.9 ; 
        END 
    END A 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 3.56 2.88 4 ; 
                RECT 0.13 2.08 0.39 3.78 ; 
                RECT 1.15 2.47 1.41 3.78 ; 
                RECT 2.17 2.08 2.43 3.78 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 2.88 0.22 ; 
                RECT 2.17 0 2.43 0.76 ; 
        END 
    END VSS 
END hfo_invhs_4 
END LIBRARY 

