VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO erdal_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN erdal_buf_1 0 0 ;
  SIZE 36.480 BY 17.640 ;
  SYMMETRY X Y ;
  SITE erdal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.510 5.630 14.770 6.430 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.030 5.630 14.290 6.430 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.990 7.620 15.250 8.820 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.470 7.620 15.730 8.820 ;
    END
  END Y_N
  PIN VBB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.920 36.480 5.160 ;
    END
  END VBB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 16.800 36.480 18.480 ;
    END
  END VCC
  PIN VCS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.340 36.480 5.580 ;
    END
  END VCS
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 36.480 0.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.290 1.480 0.490 2.180 ;
      RECT 0.290 11.610 0.490 12.310 ;
      RECT 0.490 1.350 0.790 2.310 ;
      RECT 0.490 11.480 0.790 12.440 ;
      RECT 0.790 1.480 0.990 2.180 ;
      RECT 0.790 11.610 0.990 12.310 ;
      RECT 2.375 5.910 8.330 6.150 ;
      RECT 2.425 8.180 4.275 8.920 ;
      RECT 3.000 6.385 3.700 7.940 ;
      RECT 7.600 0.840 9.000 2.310 ;
      RECT 7.950 11.610 8.150 12.310 ;
      RECT 8.095 6.150 8.330 8.420 ;
      RECT 8.150 11.480 8.450 12.440 ;
      RECT 8.330 8.180 10.975 8.420 ;
      RECT 8.450 11.610 8.650 12.310 ;
      RECT 8.875 8.420 10.975 8.920 ;
      RECT 8.875 8.920 10.275 16.260 ;
      RECT 9.075 5.910 14.015 6.150 ;
      RECT 9.350 6.460 19.380 7.860 ;
      RECT 9.700 6.385 10.400 6.460 ;
      RECT 9.700 7.860 10.400 7.940 ;
      RECT 10.095 0.840 11.495 2.310 ;
      RECT 11.475 14.300 12.875 16.800 ;
      RECT 13.200 7.860 14.600 13.440 ;
      RECT 14.015 5.885 14.305 6.175 ;
      RECT 14.495 5.885 14.785 6.175 ;
      RECT 14.785 5.910 20.705 6.150 ;
      RECT 16.405 14.300 17.805 16.800 ;
      RECT 17.955 1.350 18.955 4.600 ;
      RECT 18.805 8.180 23.870 8.420 ;
      RECT 18.805 8.420 20.655 8.920 ;
      RECT 18.955 3.600 31.480 4.600 ;
      RECT 18.980 8.920 20.380 16.260 ;
      RECT 19.380 6.385 20.080 7.940 ;
      RECT 20.080 6.460 20.430 7.860 ;
      RECT 20.600 9.500 22.000 13.440 ;
      RECT 22.000 9.500 32.430 10.900 ;
      RECT 22.970 11.610 23.170 12.310 ;
      RECT 23.170 11.480 23.470 12.440 ;
      RECT 23.470 11.610 23.670 12.310 ;
      RECT 23.870 5.910 24.110 8.420 ;
      RECT 24.110 5.910 27.405 6.150 ;
      RECT 25.505 8.180 27.355 8.920 ;
      RECT 26.080 6.385 26.780 7.940 ;
      RECT 27.510 0.840 28.910 3.310 ;
      RECT 30.630 11.610 30.830 12.310 ;
      RECT 30.830 11.480 31.130 12.440 ;
      RECT 31.130 11.610 31.330 12.310 ;
      RECT 32.155 5.910 34.105 6.150 ;
      RECT 32.205 8.180 34.055 8.920 ;
      RECT 32.430 8.920 33.830 10.900 ;
      RECT 32.780 6.385 33.480 7.940 ;
      RECT 32.980 1.350 33.280 3.310 ;
      RECT 32.980 5.580 33.280 5.910 ;
    LAYER Metal2 ;
      RECT 0.290 1.350 0.990 12.440 ;
      RECT 2.425 6.385 4.275 7.940 ;
      RECT 2.425 8.200 3.125 17.500 ;
      RECT 3.415 7.940 4.115 9.170 ;
      RECT 4.115 8.470 7.950 9.170 ;
      RECT 7.950 8.470 8.650 12.440 ;
      RECT 8.650 8.690 14.990 8.820 ;
      RECT 8.650 8.820 15.250 8.950 ;
      RECT 9.125 6.385 10.975 7.940 ;
      RECT 15.470 8.820 22.970 8.950 ;
      RECT 15.730 8.690 22.970 8.820 ;
      RECT 18.805 6.385 20.655 7.940 ;
      RECT 22.970 8.470 23.670 12.440 ;
      RECT 23.670 8.470 25.665 9.170 ;
      RECT 25.505 6.385 27.355 7.940 ;
      RECT 25.665 7.940 26.365 9.170 ;
      RECT 26.655 8.200 27.355 17.500 ;
      RECT 30.630 3.750 31.330 12.440 ;
      RECT 32.205 6.385 34.055 7.940 ;
      RECT 32.780 1.350 33.480 6.385 ;
  END
END erdal_buf_1

END LIBRARY
