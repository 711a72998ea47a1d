# A pin 0.36 um long, which one of the seven track offsets misses in each orientation.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PA_SIX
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
        RECT 0.450 3.230 0.810 3.490 ;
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
END PA_SIX

END LIBRARY
