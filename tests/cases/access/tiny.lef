VERSION 5.8 ;
MACRO inv
    CLASS CORE ;
    SIZE 2 BY 3.78 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
    END Y
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
    END VSS
END inv
MACRO fill
    CLASS CORE ;
    SIZE 0.48 BY 3.78 ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
    END VSS
END fill
END LIBRARY
