# a POLYGON, which the check does not read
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
        POLYGON 0.1 1 0.9 1 0.9 3 0.1 3 ;
    END
  END A
END bw_case

END LIBRARY
