VERSION 5.8 ;
MACRO bw_esd_sec
  CLASS CORE ;
  SIZE 19.2 BY 7.56 ;
END bw_esd_sec
END LIBRARY
