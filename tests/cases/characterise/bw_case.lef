VERSION 5.8 ;
MACRO bw_case
  CLASS CORE ;
  SIZE 1.44 BY 7.56 ;
END bw_case
END LIBRARY
