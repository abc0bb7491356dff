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
                RECT 1.785 0.5 2.045 1.39 ; 
                RECT 2.805 0.5 3.065 1.39 ; 
                RECT 1.785 1.96 2.045 3.02 ; 
                RECT 2.805 1.96 3.065 3.02 ; 
                RECT 3.825 1.96 4.085 3.02 ; 
                RECT 1.785 1.18 3.065 1.39 ; 
                RECT 1.785 1.96 4.085 2.17 ; 
                RECT 1.855 1.18 2.115 2.17 ; 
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
                RECT 0.255 2.35 0.515 3.78 ; 
                RECT 1.275 2.35 1.535 3.78 ; 
                RECT 2.295 2.35 2.555 3.78 ; 
                RECT 3.315 2.35 3.575 3.78 ; 
                RECT 4.335 2.08 4.595 3.78 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 4.8 0.22 ; 
                RECT 1.275 0 1.535 0.83 ; 
                RECT 2.295 0 2.555 0.76 ; 
                RECT 3.315 0 3.575 1.1 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.765 0.57 1.025 1.39 ; 
            RECT 0.765 1.96 1.025 2.68 ; 
            RECT 0.09 1.18 1.605 1.39 ; 
            RECT 0.09 1.96 1.605 2.17 ; 
            RECT 1.345 1.18 1.605 2.17 ; 
            RECT 1.345 1.57 1.675 1.78 ; 
    END 
END hfo_clkbuf_6 
END LIBRARY 

