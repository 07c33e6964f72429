# a signal pin without a port
VERSION 5.8 ;

MACRO bw_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SITE bw_site ;
  PIN A
    DIRECTION INPUT ;
  END A
END bw_case

END LIBRARY
