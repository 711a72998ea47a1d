# A cell whose SIZE and PIN statements are broken.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PA_GARBLED
  CLASS CORE ;
  SIZE 1.920 BY six ;
  SITE polsh_site ;
  PIN A
    USE SIGNAL
    PORT
      LAYER Metal1 ;
        RECT 0.400 3.230 ;
END PA_GARBLED
