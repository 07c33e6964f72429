VERSION 5.8 ;
MACRO bw_wide
  CLASS CORE ;
  SIZE 2.88 BY 7.56 ;
END bw_wide
MACRO bw_case
  CLASS CORE ;
  SIZE 1.44 BY 7.56 ;
END bw_case
MACRO bw_bare
  CLASS CORE ;
END bw_bare
END LIBRARY
