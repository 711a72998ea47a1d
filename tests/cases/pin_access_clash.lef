# Two pins that can only leave on the one Metal2 track between two bars, so A must pass over B's via.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PA_CLASH
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.880 BY 6.720 ;
  SYMMETRY X Y ;
  SITE polsh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.250 2.000 2.170 2.260 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.250 4.500 2.170 4.760 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.500 2.880 6.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.890 0.000 1.190 6.720 ;
      RECT 2.210 0.000 2.510 6.720 ;
      RECT 1.190 1.000 2.210 1.200 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 2.880 6.720 ;
  END
END PA_CLASH

END LIBRARY
