VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO foxtdc__th2oh_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN foxtdc__th2oh_1 0 0 ;
  SIZE 10.880 BY 4.080 ;
  SYMMETRY X ;
  SITE foxtdc_slice ;
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.120 4.595 1.260 ;
        RECT 4.090 1.060 4.410 1.320 ;
        RECT 4.305 1.075 4.595 1.305 ;
      LAYER met2 ;
        RECT 4.120 1.030 4.380 1.350 ;
        RECT 4.180 1.190 4.320 4.080 ;
    END
  END T
  PIN TN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.225 1.075 6.515 1.305 ;
        RECT 6.225 1.120 10.880 1.260 ;
    END
  END TN
  PIN H
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.565 1.755 6.855 1.985 ;
        RECT 6.565 1.800 7.130 1.940 ;
        RECT 6.810 1.740 7.130 2.000 ;
      LAYER met2 ;
        RECT 6.840 1.710 7.100 2.030 ;
        RECT 6.900 0.000 7.040 1.870 ;
    END
  END H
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
      RECT 4.285 1.105 4.615 1.275 ;
      RECT 4.475 0.100 4.645 0.775 ;
      RECT 4.475 3.025 4.645 3.980 ;
      RECT 4.905 0.445 5.075 3.695 ;
      RECT 4.905 2.365 5.900 2.535 ;
      RECT 5.515 0.100 5.685 0.775 ;
      RECT 5.515 2.925 5.685 3.980 ;
      RECT 5.730 2.285 5.900 2.615 ;
      RECT 5.945 0.445 6.115 1.955 ;
      RECT 5.945 1.785 6.795 1.955 ;
      RECT 6.285 1.025 6.455 1.355 ;
      RECT 6.625 0.100 6.795 0.775 ;
      RECT 6.625 1.785 6.795 3.595 ;
  END
END foxtdc__th2oh_1
END LIBRARY
