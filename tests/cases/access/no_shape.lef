# a signal pin whose port holds a layer but no shape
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
    END
  END A
END bw_case

END LIBRARY
