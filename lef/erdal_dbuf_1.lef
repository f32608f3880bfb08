VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO erdal_dbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN erdal_dbuf_1 0 0 ;
  SIZE 47.040 BY 17.640 ;
  SYMMETRY X Y ;
  SITE erdal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.830 5.630 19.090 6.430 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.230 6.760 33.490 7.560 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.710 7.900 33.970 8.700 ;
    END
  END Y_N
  PIN VBB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.920 47.040 5.160 ;
    END
  END VBB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 16.800 47.040 18.480 ;
    END
  END VCC
  PIN VCS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.340 47.040 5.580 ;
    END
  END VCS
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 47.040 0.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.840 1.580 3.310 ;
      RECT 1.005 16.035 1.295 16.325 ;
      RECT 1.070 11.580 1.230 16.035 ;
      RECT 1.070 16.325 1.230 16.580 ;
      RECT 1.340 11.090 14.355 11.350 ;
      RECT 2.375 5.910 4.855 6.150 ;
      RECT 2.385 16.035 2.675 16.325 ;
      RECT 2.425 8.180 6.600 8.920 ;
      RECT 2.450 11.580 2.610 16.035 ;
      RECT 2.450 16.325 2.610 16.580 ;
      RECT 3.000 6.385 3.700 7.940 ;
      RECT 3.765 16.035 4.055 16.325 ;
      RECT 3.830 11.580 3.990 16.035 ;
      RECT 3.830 16.325 3.990 16.580 ;
      RECT 4.855 4.405 5.145 4.450 ;
      RECT 4.855 4.450 38.255 4.650 ;
      RECT 4.855 4.650 5.145 4.695 ;
      RECT 4.855 5.885 5.145 6.175 ;
      RECT 5.145 16.035 5.435 16.325 ;
      RECT 5.210 11.580 5.370 16.035 ;
      RECT 5.210 16.325 5.370 16.580 ;
      RECT 6.525 16.035 6.815 16.325 ;
      RECT 6.590 11.580 6.750 16.035 ;
      RECT 6.590 16.325 6.750 16.580 ;
      RECT 7.905 16.035 8.195 16.325 ;
      RECT 7.970 11.580 8.130 16.035 ;
      RECT 7.970 16.325 8.130 16.580 ;
      RECT 8.355 5.885 8.645 6.175 ;
      RECT 8.645 5.910 11.025 6.150 ;
      RECT 9.125 8.180 16.275 9.580 ;
      RECT 9.285 16.035 9.575 16.325 ;
      RECT 9.350 11.580 9.510 16.035 ;
      RECT 9.350 16.325 9.510 16.580 ;
      RECT 9.700 6.385 10.400 7.940 ;
      RECT 10.665 16.035 10.955 16.325 ;
      RECT 10.730 11.580 10.890 16.035 ;
      RECT 10.730 16.325 10.890 16.580 ;
      RECT 12.045 16.035 12.335 16.325 ;
      RECT 12.110 11.580 12.270 16.035 ;
      RECT 12.110 16.325 12.270 16.580 ;
      RECT 12.890 1.350 14.190 3.310 ;
      RECT 13.440 3.310 13.640 4.000 ;
      RECT 13.440 4.000 35.155 4.200 ;
      RECT 14.355 3.505 14.645 3.550 ;
      RECT 14.355 3.550 36.705 3.750 ;
      RECT 14.355 3.750 14.645 3.795 ;
      RECT 14.355 11.075 14.645 11.365 ;
      RECT 14.645 11.090 14.800 11.350 ;
      RECT 15.775 5.910 18.815 6.150 ;
      RECT 16.275 8.180 17.675 10.150 ;
      RECT 16.275 10.150 17.675 16.260 ;
      RECT 16.400 6.385 17.100 7.940 ;
      RECT 17.675 10.150 41.750 10.450 ;
      RECT 18.815 5.885 19.105 6.175 ;
      RECT 18.875 14.300 20.275 16.800 ;
      RECT 19.850 1.350 20.150 3.310 ;
      RECT 19.855 4.405 20.145 4.450 ;
      RECT 19.855 4.650 20.145 4.695 ;
      RECT 21.655 5.885 21.945 6.175 ;
      RECT 21.945 5.910 24.425 6.150 ;
      RECT 22.525 8.180 26.980 8.420 ;
      RECT 22.525 8.420 24.375 8.920 ;
      RECT 22.650 14.315 22.850 16.245 ;
      RECT 22.850 14.300 23.150 16.260 ;
      RECT 23.100 6.385 23.800 7.940 ;
      RECT 23.150 14.315 23.350 16.245 ;
      RECT 24.650 1.480 24.850 2.180 ;
      RECT 24.650 11.610 24.850 12.310 ;
      RECT 24.850 1.350 25.150 2.310 ;
      RECT 24.850 11.480 25.150 12.440 ;
      RECT 25.150 1.480 25.350 2.180 ;
      RECT 25.150 11.610 25.350 12.310 ;
      RECT 25.160 14.300 26.560 16.800 ;
      RECT 26.980 5.910 27.220 8.420 ;
      RECT 27.220 5.910 31.125 6.150 ;
      RECT 29.225 8.180 31.075 8.920 ;
      RECT 29.800 6.385 30.500 7.940 ;
      RECT 31.960 0.840 33.360 2.310 ;
      RECT 32.310 11.610 32.510 12.310 ;
      RECT 32.510 11.480 32.810 12.440 ;
      RECT 32.810 11.610 33.010 12.310 ;
      RECT 33.695 8.155 33.985 8.420 ;
      RECT 33.695 8.420 33.985 8.445 ;
      RECT 33.945 16.035 34.235 16.325 ;
      RECT 33.985 8.180 41.050 8.420 ;
      RECT 34.010 11.580 34.170 16.035 ;
      RECT 34.010 16.325 34.170 16.580 ;
      RECT 34.280 11.090 35.155 11.350 ;
      RECT 35.155 3.955 35.445 4.245 ;
      RECT 35.155 11.075 35.445 11.365 ;
      RECT 35.325 16.035 35.615 16.325 ;
      RECT 35.390 11.580 35.550 16.035 ;
      RECT 35.390 16.325 35.550 16.580 ;
      RECT 35.445 11.090 39.420 11.350 ;
      RECT 35.875 5.910 38.255 6.150 ;
      RECT 35.925 8.420 41.050 9.580 ;
      RECT 36.500 1.480 36.700 2.180 ;
      RECT 36.500 6.385 37.200 7.940 ;
      RECT 36.700 1.350 37.000 2.310 ;
      RECT 36.705 3.505 36.995 3.795 ;
      RECT 36.705 16.035 36.995 16.325 ;
      RECT 36.770 11.580 36.930 16.035 ;
      RECT 36.770 16.325 36.930 16.580 ;
      RECT 37.000 1.480 37.200 2.180 ;
      RECT 38.085 16.035 38.375 16.325 ;
      RECT 38.150 11.580 38.310 16.035 ;
      RECT 38.150 16.325 38.310 16.580 ;
      RECT 38.255 4.405 38.545 4.695 ;
      RECT 38.255 5.885 38.545 6.175 ;
      RECT 39.465 16.035 39.755 16.325 ;
      RECT 39.530 11.580 39.690 16.035 ;
      RECT 39.530 16.325 39.690 16.580 ;
      RECT 41.750 5.880 42.050 10.450 ;
      RECT 42.050 5.910 44.525 6.150 ;
      RECT 42.625 8.180 44.475 8.920 ;
      RECT 43.200 6.385 43.900 7.940 ;
      RECT 45.210 0.840 46.610 2.310 ;
    LAYER Metal2 ;
      RECT 1.005 0.275 1.295 0.565 ;
      RECT 1.005 16.035 1.295 16.050 ;
      RECT 1.005 16.050 12.045 16.310 ;
      RECT 1.005 16.310 1.295 16.325 ;
      RECT 1.020 0.565 1.280 16.035 ;
      RECT 2.385 16.035 2.675 16.050 ;
      RECT 2.385 16.310 2.675 16.325 ;
      RECT 2.425 6.385 4.275 7.940 ;
      RECT 3.000 3.300 3.700 6.385 ;
      RECT 3.700 3.300 13.190 4.000 ;
      RECT 3.765 16.035 4.055 16.050 ;
      RECT 3.765 16.310 4.055 16.325 ;
      RECT 4.855 4.405 5.145 4.695 ;
      RECT 4.855 5.885 5.145 6.175 ;
      RECT 4.870 4.695 5.130 5.885 ;
      RECT 5.145 16.035 5.435 16.050 ;
      RECT 5.145 16.310 5.435 16.325 ;
      RECT 5.900 6.810 9.125 7.510 ;
      RECT 5.900 7.510 6.600 8.900 ;
      RECT 6.525 16.035 6.815 16.050 ;
      RECT 6.525 16.310 6.815 16.325 ;
      RECT 7.905 16.035 8.195 16.050 ;
      RECT 7.905 16.310 8.195 16.325 ;
      RECT 8.355 4.895 8.645 5.185 ;
      RECT 8.355 5.885 8.645 6.175 ;
      RECT 8.370 5.185 8.630 5.885 ;
      RECT 9.125 6.385 10.975 7.940 ;
      RECT 9.285 16.035 9.575 16.050 ;
      RECT 9.285 16.310 9.575 16.325 ;
      RECT 10.665 16.035 10.955 16.050 ;
      RECT 10.665 16.310 10.955 16.325 ;
      RECT 12.045 16.035 12.335 16.325 ;
      RECT 13.190 1.980 13.890 4.000 ;
      RECT 14.355 3.505 14.645 3.795 ;
      RECT 14.355 11.075 14.645 11.365 ;
      RECT 14.370 3.795 14.630 11.075 ;
      RECT 15.825 6.385 17.675 6.710 ;
      RECT 15.825 6.710 22.525 7.610 ;
      RECT 15.825 7.610 17.675 7.940 ;
      RECT 19.650 1.350 20.350 6.710 ;
      RECT 21.655 4.895 21.945 5.185 ;
      RECT 21.655 5.885 21.945 6.175 ;
      RECT 21.670 5.185 21.930 5.885 ;
      RECT 22.525 6.385 24.375 7.940 ;
      RECT 22.650 8.200 23.350 16.260 ;
      RECT 24.650 1.350 25.350 12.440 ;
      RECT 29.225 6.385 31.075 7.510 ;
      RECT 29.225 7.510 31.075 7.940 ;
      RECT 29.225 8.200 29.925 17.500 ;
      RECT 31.075 6.810 33.010 7.510 ;
      RECT 32.310 7.510 33.010 12.790 ;
      RECT 33.010 7.030 33.230 7.290 ;
      RECT 33.945 16.035 34.235 16.050 ;
      RECT 33.945 16.050 39.465 16.310 ;
      RECT 33.945 16.310 34.235 16.325 ;
      RECT 35.155 3.955 35.445 4.245 ;
      RECT 35.155 11.075 35.445 11.365 ;
      RECT 35.170 4.245 35.430 11.075 ;
      RECT 35.325 16.035 35.615 16.050 ;
      RECT 35.325 16.310 35.615 16.325 ;
      RECT 35.925 6.385 37.775 7.940 ;
      RECT 36.500 1.350 37.200 6.385 ;
      RECT 36.705 16.035 36.995 16.050 ;
      RECT 36.705 16.310 36.995 16.325 ;
      RECT 38.085 16.035 38.375 16.050 ;
      RECT 38.085 16.310 38.375 16.325 ;
      RECT 38.255 4.405 38.545 4.695 ;
      RECT 38.255 5.885 38.545 6.175 ;
      RECT 38.270 4.695 38.530 5.885 ;
      RECT 39.465 0.275 39.755 0.565 ;
      RECT 39.465 16.035 39.755 16.325 ;
      RECT 39.480 0.565 39.740 16.035 ;
      RECT 40.350 6.810 42.625 7.510 ;
      RECT 40.350 7.510 41.050 9.230 ;
      RECT 42.625 6.385 44.475 7.940 ;
      RECT 43.775 8.200 44.475 17.500 ;
  END
END erdal_dbuf_1

END LIBRARY
