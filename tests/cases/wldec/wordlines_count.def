VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN wldec ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120960 381780 ) ;
NETS 9 ;
    - WL[0] ( PIN WL[0] ) ( drv0 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 35700 20640 ) ( * 381600 0 )
      NEW Metal1 ( 35700 20640 ) Via1_YY ;
    - WL[1] ( PIN WL[1] ) ( drv1 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 42420 20640 ) ( * 381600 0 )
      NEW Metal1 ( 42420 20640 ) Via1_YY ;
    - WL[2] ( PIN WL[2] ) ( drv2 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 49140 20640 ) ( * 381600 0 )
      NEW Metal1 ( 49140 20640 ) Via1_YY ;
    - WL[3] ( PIN WL[3] ) ( drv3 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 55860 20640 ) ( * 381600 0 )
      NEW Metal1 ( 55860 20640 ) Via1_YY ;
    - WL[4] ( PIN WL[4] ) ( drv4 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 62580 20640 ) ( * 381600 0 )
      NEW Metal1 ( 62580 20640 ) Via1_YY ;
    - WL[5] ( PIN WL[5] ) ( drv5 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 69720 21600 ) ( 70140 * )
      NEW Metal2 ( 69300 381120 ) ( * 381600 0 )
      NEW Metal2 ( 69300 381120 ) ( 70140 * )
      NEW Metal2 ( 70140 21600 ) ( * 381120 )
      NEW Metal1 ( 69720 21600 ) Via1_YY ;
    - WL[6] ( PIN WL[6] ) ( drv6 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 76020 20640 ) ( * 381600 0 )
      NEW Metal1 ( 76020 20640 ) Via1_YY ;
    - WL[7] ( PIN WL[7] ) ( drv7 Y ) + USE SIGNAL
      + ROUTED Metal2 ( 82740 20640 ) ( * 381600 0 )
      NEW Metal1 ( 82740 20640 ) Via1_YY ;
END NETS
END DESIGN
