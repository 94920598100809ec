VERSION 5.8 ;
MACRO ubx_b
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 13.44 ;
  SITE ubx_cml ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VBN
    DIRECTION INPUT ;
  END VBN
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
  END VSS
  OBS
    LAYER Metal3 ;
      RECT 8.8 8.3 9.6 8.5 ;
  END
END ubx_b
END LIBRARY
