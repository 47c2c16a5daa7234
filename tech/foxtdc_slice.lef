VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE foxtdc_slice
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 1.360 BY 4.080 ;
END foxtdc_slice
END LIBRARY
