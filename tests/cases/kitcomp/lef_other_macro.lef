VERSION 5.7 ;
MACRO zarcol_pfbuf_t3_10
  CLASS CORE ;
  SIZE 12.480 BY 3.780 ;
END zarcol_pfbuf_t3_10
MACRO zarcol_pfbias
  CLASS CORE ;
  SIZE 16.800 BY 3.780 ;
END zarcol_pfbias
END LIBRARY
