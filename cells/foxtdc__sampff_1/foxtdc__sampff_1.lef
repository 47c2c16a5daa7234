VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO foxtdc__sampff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN foxtdc__sampff_1 0 0 ;
  SIZE 10.880 BY 4.080 ;
  SYMMETRY X ;
  SITE foxtdc_slice ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.820 10.880 2.960 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.115 0.735 10.405 0.965 ;
        RECT 9.530 0.720 9.850 0.980 ;
        RECT 9.530 0.780 10.405 0.920 ;
      LAYER met2 ;
        RECT 9.560 0.690 9.820 1.010 ;
        RECT 9.620 0.000 9.760 0.850 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.120 10.880 1.260 ;
        RECT 2.145 1.075 2.435 1.305 ;
        RECT 7.485 1.075 7.775 1.305 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.510 3.115 3.800 3.345 ;
        RECT 3.510 3.160 4.410 3.300 ;
        RECT 4.090 3.100 4.410 3.360 ;
      LAYER met2 ;
        RECT 4.120 3.070 4.380 3.390 ;
        RECT 4.180 3.230 4.320 4.080 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.910 10.880 4.250 ;
      LAYER met1 ;
        RECT 0.000 3.840 10.880 4.320 ;
        RECT 0.720 3.495 0.980 3.840 ;
        RECT 2.080 3.495 2.340 3.840 ;
        RECT 3.440 3.495 3.700 3.840 ;
        RECT 4.800 3.495 5.060 3.840 ;
        RECT 6.160 3.495 6.420 3.840 ;
        RECT 7.520 3.495 7.780 3.840 ;
        RECT 8.880 3.495 9.140 3.840 ;
      LAYER met2 ;
        RECT 0.720 3.495 0.980 3.815 ;
        RECT 0.780 0.000 0.920 4.080 ;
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
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.195 0.445 0.365 0.775 ;
      RECT 0.195 0.445 0.365 3.695 ;
      RECT 0.195 1.445 1.050 1.615 ;
      RECT 0.195 3.025 0.365 3.695 ;
      RECT 0.535 2.385 0.705 2.715 ;
      RECT 0.750 0.100 0.920 0.775 ;
      RECT 0.750 3.025 0.920 3.980 ;
      RECT 0.965 1.365 1.135 1.695 ;
      RECT 1.305 0.445 1.475 0.775 ;
      RECT 1.305 0.445 1.475 3.695 ;
      RECT 1.305 3.025 1.475 3.695 ;
      RECT 1.865 0.445 2.035 1.955 ;
      RECT 1.865 3.025 2.035 3.980 ;
      RECT 10.175 0.765 10.345 1.355 ;
      RECT 10.175 1.025 10.345 1.355 ;
      RECT 10.515 0.100 10.685 0.775 ;
      RECT 10.515 3.025 10.685 3.980 ;
      RECT 2.205 1.025 2.375 1.355 ;
      RECT 2.420 1.785 2.590 3.695 ;
      RECT 2.800 2.385 2.970 2.715 ;
      RECT 3.015 0.100 3.185 0.775 ;
      RECT 3.015 3.025 3.185 3.980 ;
      RECT 3.230 1.705 3.400 2.035 ;
      RECT 3.570 0.445 3.740 0.775 ;
      RECT 3.570 0.445 3.740 3.695 ;
      RECT 3.570 3.025 3.740 3.695 ;
      RECT 4.130 0.100 4.300 0.775 ;
      RECT 4.130 3.025 4.300 3.980 ;
      RECT 4.345 1.705 4.515 2.035 ;
      RECT 4.775 1.025 4.945 1.355 ;
      RECT 4.775 1.025 4.945 1.615 ;
      RECT 4.775 2.125 4.945 2.715 ;
      RECT 4.775 2.385 4.945 2.715 ;
      RECT 5.155 0.445 5.325 0.775 ;
      RECT 5.155 0.445 5.325 3.695 ;
      RECT 5.155 3.025 5.325 3.695 ;
      RECT 5.535 1.025 5.705 1.355 ;
      RECT 5.535 1.025 5.705 2.295 ;
      RECT 5.875 1.445 6.045 2.715 ;
      RECT 5.875 2.385 6.045 2.715 ;
      RECT 6.215 0.445 6.385 0.775 ;
      RECT 6.215 0.445 6.385 3.695 ;
      RECT 6.215 3.025 6.385 3.695 ;
      RECT 6.555 1.705 6.725 2.035 ;
      RECT 6.770 0.100 6.940 0.775 ;
      RECT 6.770 3.025 6.940 3.980 ;
      RECT 7.330 0.100 7.500 0.775 ;
      RECT 7.330 3.025 7.500 3.695 ;
      RECT 7.545 1.025 7.715 1.355 ;
      RECT 7.760 3.025 7.930 3.980 ;
      RECT 7.975 2.385 8.145 2.715 ;
      RECT 8.190 3.025 8.360 3.695 ;
      RECT 8.395 1.025 8.565 1.355 ;
      RECT 8.395 1.025 8.565 2.295 ;
      RECT 8.735 1.445 8.905 2.715 ;
      RECT 8.735 2.385 8.905 2.715 ;
      RECT 9.115 0.445 9.285 0.775 ;
      RECT 9.115 0.445 9.285 3.695 ;
      RECT 9.115 3.025 9.285 3.695 ;
      RECT 9.495 1.025 9.665 1.355 ;
      RECT 9.495 1.025 9.665 1.615 ;
      RECT 9.495 2.125 9.665 2.715 ;
      RECT 9.495 2.385 9.665 2.715 ;
      RECT 9.835 0.445 10.005 0.775 ;
      RECT 9.835 0.445 10.005 3.695 ;
      RECT 9.835 3.025 10.005 3.695 ;
    LAYER met1 ;
      RECT 0.475 2.435 0.765 2.665 ;
      RECT 0.475 2.550 0.765 2.890 ;
      RECT 0.905 1.415 1.195 1.645 ;
      RECT 0.905 1.460 9.725 1.600 ;
      RECT 1.245 2.095 1.535 2.325 ;
      RECT 1.245 2.140 9.725 2.280 ;
      RECT 1.805 1.755 2.095 1.985 ;
      RECT 1.805 1.800 4.575 1.940 ;
      RECT 2.360 1.755 2.650 1.985 ;
      RECT 2.740 2.435 3.030 2.665 ;
      RECT 2.740 2.480 5.385 2.620 ;
      RECT 3.170 1.755 3.460 1.985 ;
      RECT 4.285 1.755 4.575 1.985 ;
      RECT 4.715 1.415 5.005 1.645 ;
      RECT 4.715 2.095 5.005 2.325 ;
      RECT 5.095 2.435 5.385 2.665 ;
      RECT 5.475 2.095 5.765 2.325 ;
      RECT 5.815 1.415 6.105 1.645 ;
      RECT 6.155 2.435 6.445 2.665 ;
      RECT 6.155 2.480 8.205 2.620 ;
      RECT 6.495 1.755 6.785 1.985 ;
      RECT 6.495 1.800 9.345 1.940 ;
      RECT 7.270 3.115 7.560 3.345 ;
      RECT 7.270 3.160 8.420 3.300 ;
      RECT 7.915 2.435 8.205 2.665 ;
      RECT 8.130 3.115 8.420 3.345 ;
      RECT 8.335 2.095 8.625 2.325 ;
      RECT 8.675 1.415 8.965 1.645 ;
      RECT 9.055 1.755 9.345 1.985 ;
      RECT 9.435 1.415 9.725 1.645 ;
      RECT 9.435 2.095 9.725 2.325 ;
  END
END foxtdc__sampff_1
END LIBRARY
