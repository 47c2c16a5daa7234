VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO foxtdc__tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN foxtdc__tie 0 0 ;
  SIZE 2.720 BY 4.080 ;
  SYMMETRY X ;
  SITE foxtdc_slice ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.800 1.445 1.940 ;
        RECT 1.155 1.755 1.445 1.985 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.120 1.445 1.260 ;
        RECT 1.155 1.075 1.445 1.305 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.910 2.720 4.250 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.720 4.320 ;
        RECT 0.720 3.495 0.980 3.840 ;
        RECT 2.080 3.495 2.340 3.840 ;
      LAYER met2 ;
        RECT 0.720 3.495 0.980 3.815 ;
        RECT 0.780 0.000 0.920 4.080 ;
        RECT 2.080 3.495 2.340 3.815 ;
        RECT 2.140 0.000 2.280 4.080 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 2.720 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.720 0.240 ;
        RECT 0.380 0.240 0.640 0.585 ;
        RECT 1.740 0.240 2.000 0.585 ;
      LAYER met2 ;
        RECT 0.380 0.265 0.640 0.585 ;
        RECT 0.440 0.000 0.580 4.080 ;
        RECT 1.740 0.265 2.000 0.585 ;
        RECT 1.800 0.000 1.940 4.080 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.335 0.100 0.505 0.775 ;
      RECT 0.470 1.785 0.800 1.955 ;
      RECT 0.470 1.785 2.235 1.955 ;
      RECT 0.765 0.445 0.935 1.275 ;
      RECT 0.765 1.105 2.100 1.275 ;
      RECT 1.635 3.305 1.805 3.980 ;
      RECT 1.770 1.105 2.100 1.275 ;
      RECT 2.065 1.785 2.235 3.635 ;
  END
END foxtdc__tie
END LIBRARY
