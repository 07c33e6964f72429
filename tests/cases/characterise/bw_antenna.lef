VERSION 5.8 ;
MACRO bw_antenna
  CLASS CORE ANTENNACELL ;
  SIZE 1.92 BY 7.56 ;
END bw_antenna
