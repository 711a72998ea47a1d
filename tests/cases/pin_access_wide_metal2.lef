# Channels of 0.66 um between VDD Metal2 bars 0.42 um wide, which take 0.24 um spacing, one channel on each track offset.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PA_WIDE_METAL2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 8.160 BY 6.720 ;
  SYMMETRY X Y ;
  SITE polsh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.120 3.230 8.040 3.490 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.500 8.160 6.940 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 0.450 6.720 ;
        RECT 1.110 0.000 1.530 6.720 ;
        RECT 2.190 0.000 2.610 6.720 ;
        RECT 3.270 0.000 3.690 6.720 ;
        RECT 4.350 0.000 4.770 6.720 ;
        RECT 5.430 0.000 5.850 6.720 ;
        RECT 6.510 0.000 6.930 6.720 ;
        RECT 7.590 0.000 8.160 6.720 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal3 ;
      RECT 0.000 0.000 8.160 6.720 ;
  END
END PA_WIDE_METAL2

END LIBRARY
