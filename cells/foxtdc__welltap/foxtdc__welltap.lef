VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO foxtdc__welltap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN foxtdc__welltap 0 0 ;
  SIZE 1.360 BY 4.080 ;
  SYMMETRY X ;
  SITE foxtdc_slice ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.910 1.360 4.250 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.360 4.320 ;
        RECT 0.720 3.495 0.980 3.840 ;
      LAYER met2 ;
        RECT 0.720 3.495 0.980 3.815 ;
        RECT 0.780 0.000 0.920 4.080 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 1.360 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.360 0.240 ;
        RECT 0.380 0.240 0.640 0.585 ;
      LAYER met2 ;
        RECT 0.380 0.265 0.640 0.585 ;
        RECT 0.440 0.000 0.580 4.080 ;
    END
  END VGND
END foxtdc__welltap
END LIBRARY
