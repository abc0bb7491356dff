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
                RECT 1.785 0.5 2.045 1.42 ; 
                RECT 2.805 0.5 3.065 1.42 ; 
                RECT 3.825 0.5 4.085 1.42 ; 
                RECT 1.785 1.99 2.045 3.14 ; 
                RECT 2.805 1.99 3.065 3.14 ; 
                RECT 3.825 1.99 4.085 3.14 ; 
                RECT 1.785 1.21 4.085 1.42 ; 
                RECT 1.785 1.99 4.085 2.2 ; 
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
                RECT 0.255 2.38 0.515 3.78 ; 
                RECT 1.275 2.38 1.535 3.78 ; 
                RECT 2.295 2.38 2.555 3.78 ; 
                RECT 3.315 2.38 3.575 3.78 ; 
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
                RECT 0.255 0 0.515 0.76 ; 
                RECT 1.275 0 1.535 0.76 ; 
                RECT 2.295 0 2.555 0.76 ; 
                RECT 3.315 0 3.575 0.76 ; 
                RECT 4.335 0 4.595 1.1 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.765 0.5 1.025 1.42 ; 
            RECT 0.765 1.99 1.025 3.14 ; 
            RECT 0.09 1.21 1.605 1.42 ; 
            RECT 0.09 1.99 1.605 2.2 ; 
            RECT 1.345 1.21 1.605 2.2 ; 
            RECT 1.345 1.6 3.645 1.81 ; 
    END 
END hfo_buf_6 
END LIBRARY 

