VERSION 5.7 ;
MACRO zarcol_pfbias
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
  PIN VBIAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END VBIAS
END zarcol_pfbias
END LIBRARY
