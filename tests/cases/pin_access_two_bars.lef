# A pin of two bars, the lower one fenced above and below by Metal2 and the upper one free.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PA_TWO_BARS
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 6.720 ;
  SYMMETRY X Y ;
  SITE polsh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 2.370 1.520 2.630 ;
        RECT 0.400 4.910 1.520 5.170 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.500 1.920 6.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.000 1.800 1.920 2.000 ;
      RECT 0.000 3.000 1.920 3.200 ;
  END
END PA_TWO_BARS

END LIBRARY
