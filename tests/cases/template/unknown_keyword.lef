VERSION 5.7 ;
BUSBITCHARS "[]" ;
WIDGET 3 ;
END LIBRARY
