# A block with a site whose pin OpenROAD offers only planar access points on Metal1.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PA_PLANAR
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 6.720 ;
  SYMMETRY X Y ;
  SITE polsh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 3.230 1.520 3.490 ;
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
      RECT 0.000 2.900 1.920 3.130 ;
  END
END PA_PLANAR

END LIBRARY
