# Test input for tests/test_datasheet.py: a LEF of zarcol_pfkeep_1 before its layout exists, with a size
# that matches the area of the test's records and the pin directions of its CDL
VERSION 5.7 ;
MACRO zarcol_pfkeep_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SITE CoreSite ;
  PIN Z
    DIRECTION INOUT ;
    USE SIGNAL ;
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END zarcol_pfkeep_1
END LIBRARY
