VERSION 5.7 ;
MACRO zarcol_pfbuf_t3_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE CoreSite ;
END zarcol_pfbuf_t3_1
END LIBRARY
