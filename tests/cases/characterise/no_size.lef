VERSION 5.8 ;
MACRO bw_case
  CLASS CORE ;
END bw_case
END LIBRARY
