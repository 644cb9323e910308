VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO zt_a
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zt_a 0 0 ;
  SIZE 1.44 BY
