# a file that ends inside its MACRO
VERSION 5.8 ;

MACRO bw_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SITE bw_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.1 1 0.9 3 ;
    END
  END A
