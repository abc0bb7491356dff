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
                RECT 1.785 0.5 2.045 1.51 ; 
                RECT 2.805 0.5 3.065 1.51 ; 
                RECT 3.825 0.5 4.085 1.51 ; 
                RECT 1.785 2.08 2.045 3.14 ; 
                RECT 2.805 2.08 3.065 3.14 ; 
                RECT 3.825 2.08 4.085 3.14 ; 
                RECT 1.785 1.3 4.085 1.51 ; 
                RECT 1.785 2.08 4.085 2.29 ; 
                RECT 3.825 1.3 4.085 2.29 ; 
        END 
    END X 
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAMODEL OXIDE1 ; 
        ANTENNAGATEAREA 0.3627 LAYER Metal1 ;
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
                RECT 0 3.56 4.8 4 ; 
                RECT 0.255 2.47 0.515 3.78 ; 
                RECT 1.275 2.47 1.535 3.78 ; 
                RECT 2.295 2.47 2.555 3.78 ; 
                RECT 3.315 2.47 3.575 3.78 ; 
                RECT 4.335 2.2 4.595 3.78 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 4.8 0.22 ; 
                RECT 0.255 0 0.515 0.945 ; 
                RECT 1.275 0 1.535 0.945 ; 
                RECT 2.295 0 2.555 1.1 ; 
                RECT 3.315 0 3.575 1.1 ; 
                RECT 4.335 0 4.595 1.1 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.765 0.685 1.025 1.51 ; 
            RECT 0.765 2.08 1.025 2.8 ; 
            RECT 0.09 1.3 1.605 1.51 ; 
            RECT 0.09 2.08 1.605 2.29 ; 
            RECT 1.345 1.3 1.605 2.29 ; 
            RECT 1.345 1.69 3.645 1.9 ; 
    END 
END hfo_buf_6 
END LIBRARY 

