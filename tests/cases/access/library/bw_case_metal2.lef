# Metal2 pins at the landing limit; the Metal2 y tracks fall at 0 um in the cell, 0.42 um apart
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bw_case_metal2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bw_case_metal2 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X Y ;
  SITE bw_site ;
  PIN TWO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.3 1.58 1.14 2.2 ;
    END
  END TWO
  PIN LESS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.62 1.58 2.46 2.195 ;
    END
  END LESS
  PIN SHORT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.94 1.58 3.78 1.78 ;
    END
  END SHORT
  PIN STRIPES
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.26 1.0 4.42 3.0 ;
        RECT 5.28 1.0 5.44 3.0 ;
    END
  END STRIPES
  PIN VDD
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 6.72 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INPUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.3 3 6.42 3.3 ;
  END
END bw_case_metal2

END LIBRARY
