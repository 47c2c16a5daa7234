VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO foxtdc__dlytap_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN foxtdc__dlytap_1 0 0 ;
  SIZE 10.880 BY 4.080 ;
  SYMMETRY X ;
  SITE foxtdc_slice ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.800 7.375 1.940 ;
        RECT 7.085 1.755 7.375 1.985 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.615 1.755 8.905 1.985 ;
        RECT 8.615 1.800 10.880 1.940 ;
        RECT 9.530 1.740 9.850 2.000 ;
      LAYER met2 ;
        RECT 9.560 1.710 9.820 2.030 ;
        RECT 9.620 0.000 9.760 1.870 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.910 10.880 4.250 ;
      LAYER met1 ;
        RECT 0.000 3.840 10.880 4.320 ;
        RECT 0.720 3.495 0.980 3.840 ;
        RECT 10.240 3.495 10.500 3.840 ;
        RECT 2.080 3.495 2.340 3.840 ;
        RECT 3.440 3.495 3.700 3.840 ;
        RECT 4.800 3.495 5.060 3.840 ;
        RECT 6.160 3.495 6.420 3.840 ;
        RECT 7.520 3.495 7.780 3.840 ;
        RECT 8.880 3.495 9.140 3.840 ;
      LAYER met2 ;
        RECT 0.720 3.495 0.980 3.815 ;
        RECT 0.780 0.000 0.920 4.080 ;
        RECT 10.240 3.495 10.500 3.815 ;
        RECT 10.300 0.000 10.440 4.080 ;
        RECT 2.080 3.495 2.340 3.815 ;
        RECT 2.140 0.000 2.280 4.080 ;
        RECT 3.440 3.495 3.700 3.815 ;
        RECT 3.500 0.000 3.640 4.080 ;
        RECT 4.800 3.495 5.060 3.815 ;
        RECT 4.860 0.000 5.000 4.080 ;
        RECT 6.160 3.495 6.420 3.815 ;
        RECT 6.220 0.000 6.360 4.080 ;
        RECT 7.520 3.495 7.780 3.815 ;
        RECT 7.580 0.000 7.720 4.080 ;
        RECT 8.880 3.495 9.140 3.815 ;
        RECT 8.940 0.000 9.080 4.080 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 10.880 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.240 10.880 0.240 ;
        RECT 0.380 0.240 0.640 0.585 ;
        RECT 1.740 0.240 2.000 0.585 ;
        RECT 3.100 0.240 3.360 0.585 ;
        RECT 4.460 0.240 4.720 0.585 ;
        RECT 5.820 0.240 6.080 0.585 ;
        RECT 7.180 0.240 7.440 0.585 ;
        RECT 8.540 0.240 8.800 0.585 ;
        RECT 9.900 0.240 10.160 0.585 ;
      LAYER met2 ;
        RECT 0.380 0.265 0.640 0.585 ;
        RECT 0.440 0.000 0.580 4.080 ;
        RECT 1.740 0.265 2.000 0.585 ;
        RECT 1.800 0.000 1.940 4.080 ;
        RECT 3.100 0.265 3.360 0.585 ;
        RECT 3.160 0.000 3.300 4.080 ;
        RECT 4.460 0.265 4.720 0.585 ;
        RECT 4.520 0.000 4.660 4.080 ;
        RECT 5.820 0.265 6.080 0.585 ;
        RECT 5.880 0.000 6.020 4.080 ;
        RECT 7.180 0.265 7.440 0.585 ;
        RECT 7.240 0.000 7.380 4.080 ;
        RECT 8.540 0.265 8.800 0.585 ;
        RECT 8.600 0.000 8.740 4.080 ;
        RECT 9.900 0.265 10.160 0.585 ;
        RECT 9.960 0.000 10.100 4.080 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 7.065 1.785 7.395 1.955 ;
      RECT 7.255 0.100 7.425 1.060 ;
      RECT 7.255 2.675 7.425 3.980 ;
      RECT 7.685 0.390 7.855 3.685 ;
      RECT 7.685 1.785 8.385 1.955 ;
      RECT 8.055 1.785 8.385 1.955 ;
      RECT 8.245 0.100 8.415 1.405 ;
      RECT 8.245 2.275 8.415 3.980 ;
      RECT 8.675 0.395 8.845 3.625 ;
  END
END foxtdc__dlytap_1
END LIBRARY
