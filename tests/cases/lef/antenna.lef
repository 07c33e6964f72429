# one input with its gate area and one output with its diffusion area, for the reader
VERSION 5.8 ;

MACRO bw_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SITE bw_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.9344 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.1 1 0.9 3 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.8272 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.1 4 0.9 6 ;
    END
  END Y
END bw_case

END LIBRARY
