# Test input for tests/test_datasheet.py: a LEF of zarcol_pfrx_1 before its layout exists, with a size
# that matches the area of the test's records and the pin directions of its CDL
VERSION 5.7 ;
MACRO zarcol_pfrx_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
  END VBIAS
  PIN VPBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
  END VPBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END zarcol_pfrx_1
END LIBRARY
