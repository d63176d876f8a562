VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE birail_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.33 ;
END birail_site

END LIBRARY
