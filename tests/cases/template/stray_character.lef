VERSION 5.7 ;
MACRO half
  SIZE 0.48 BY 3.78 ;
  SITE @ ;
END half
END LIBRARY
