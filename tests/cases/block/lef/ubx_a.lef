VERSION 5.8 ;
MACRO ubx_a
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 13.44 ;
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
END ubx_a
END LIBRARY
