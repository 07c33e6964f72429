# Metal1 pins at the row-class limits; the Metal1 y tracks fall at 0.12 or 0.36 um in the cell
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bw_case_metal1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bw_case_metal1 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X Y ;
  SITE bw_site ;
  PIN BAR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.92 1.14 2.4 ;
    END
  END BAR
  PIN THIN
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.62 1.97 3.42 2.23 ;
    END
  END THIN
  PIN NEAR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.9 1.91 5.7 2.17 ;
    END
  END NEAR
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
END bw_case_metal1

END LIBRARY
