VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 7560 ) ;
COMPONENTS 3 ;
    - u1 inv + PLACED ( 1000 0 ) N ;
    - u2 inv + PLACED ( 5000 3780 ) FS ;
    - f1 fill + SOURCE DIST + PLACED ( 3000 0 ) N ;
END COMPONENTS
PINS 4 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -300 -100 ) ( 300 100 )
        + FIXED ( 300 1890 ) N ;
    - Y + NET Y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -300 -100 ) ( 300 100 )
        + FIXED ( 9700 5670 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND ;
END SPECIALNETS
NETS 3 ;
    - A ( PIN A ) ( u1 A ) + USE SIGNAL
      + ROUTED Metal3 ( 420 1890 0 ) ( 1200 * )
      NEW Metal2 ( 1200 1890 ) Via2_YX ;
    - mid ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED Metal2 ( 2500 1890 ) ( 5300 * ) ;
    - Y ( PIN Y ) ( u2 Y ) + USE SIGNAL
      + ROUTED Metal3 ( 6500 5670 0 ) ( 9700 * ) ;
END NETS
END DESIGN
