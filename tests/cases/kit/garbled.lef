VERSION 5.7 ;
MACRO nokit__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.72.0 ;
END nokit__inv_1
MACRO nokit__inv_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
END nokit__inv_2
END LIBRARY
