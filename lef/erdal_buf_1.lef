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
      RECT 0.490 1.350 0.790 2.310 ;
      RECT 0.490 11.480 0.790 12.440 ;
      RECT 2.375 5.910 8.330 6.150 ;
      RECT 2.425 8.180 2.580 8.420 ;
      RECT 2.580 8.155 2.870 8.445 ;
      RECT 2.870 8.180 4.275 8.420 ;
      RECT 3.000 6.385 3.700 7.940 ;
      RECT 8.095 6.150 8.330 8.420 ;
      RECT 8.150 0.840 8.450 2.310 ;
      RECT 8.150 11.480 8.450 12.440 ;
      RECT 8.330 8.180 10.975 8.420 ;
      RECT 9.075 5.910 14.015 6.150 ;
      RECT 9.425 14.300 9.725 16.260 ;
      RECT 9.475 8.420 9.675 14.300 ;
      RECT 9.700 6.385 10.400 7.010 ;
      RECT 9.700 7.010 19.380 7.310 ;
      RECT 9.700 7.310 10.400 7.940 ;
      RECT 10.645 0.840 10.945 2.310 ;
      RECT 12.025 14.300 12.325 16.800 ;
      RECT 13.750 11.480 14.050 13.440 ;
      RECT 13.800 7.310 14.000 11.480 ;
      RECT 14.015 5.885 14.305 6.175 ;
      RECT 14.495 5.885 14.785 6.175 ;
      RECT 14.785 5.910 20.705 6.150 ;
      RECT 17.455 14.300 17.755 16.800 ;
      RECT 18.305 1.350 18.605 2.310 ;
      RECT 18.355 2.310 18.555 4.100 ;
      RECT 18.355 4.100 30.835 4.300 ;
      RECT 18.805 8.180 23.870 8.420 ;
      RECT 19.380 6.385 20.080 7.940 ;
      RECT 20.055 14.300 20.355 16.260 ;
      RECT 20.105 8.420 20.305 14.300 ;
      RECT 20.600 11.480 20.900 13.440 ;
      RECT 20.650 9.560 20.850 11.480 ;
      RECT 20.850 9.560 32.505 9.760 ;
      RECT 23.170 11.480 23.470 12.440 ;
      RECT 23.870 5.910 24.110 8.420 ;
      RECT 24.110 5.910 27.405 6.150 ;
      RECT 25.505 8.180 26.910 8.420 ;
      RECT 26.080 6.385 26.780 7.940 ;
      RECT 26.910 8.155 27.200 8.445 ;
      RECT 27.200 8.180 27.355 8.420 ;
      RECT 28.060 0.840 28.360 3.310 ;
      RECT 30.830 11.480 31.130 12.440 ;
      RECT 30.835 4.055 31.125 4.345 ;
      RECT 32.155 5.910 34.105 6.150 ;
      RECT 32.205 8.180 34.055 8.420 ;
      RECT 32.505 8.420 32.705 9.760 ;
      RECT 32.780 6.385 33.480 7.940 ;
      RECT 32.980 1.350 33.280 3.310 ;
      RECT 32.980 5.580 33.280 5.910 ;
    LAYER Metal2 ;
      RECT 0.495 1.685 0.785 1.975 ;
      RECT 0.495 11.815 0.785 12.105 ;
      RECT 0.510 1.975 0.770 11.815 ;
      RECT 2.425 6.385 4.275 7.940 ;
      RECT 2.580 8.155 2.870 8.445 ;
      RECT 2.580 17.055 2.870 17.345 ;
      RECT 2.595 8.445 2.855 17.055 ;
      RECT 3.635 7.940 3.895 8.950 ;
      RECT 3.895 8.690 14.990 8.820 ;
      RECT 3.895 8.820 15.250 8.950 ;
      RECT 8.155 11.815 8.445 12.105 ;
      RECT 8.170 8.950 8.430 11.815 ;
      RECT 9.125 6.385 10.975 7.940 ;
      RECT 15.470 8.820 25.885 8.950 ;
      RECT 15.730 8.690 25.885 8.820 ;
      RECT 18.805 6.385 20.655 7.940 ;
      RECT 23.175 11.815 23.465 12.105 ;
      RECT 23.190 8.950 23.450 11.815 ;
      RECT 25.505 6.385 27.355 7.940 ;
      RECT 25.885 7.940 26.145 8.950 ;
      RECT 26.910 8.155 27.200 8.445 ;
      RECT 26.910 17.055 27.200 17.345 ;
      RECT 26.925 8.445 27.185 17.055 ;
      RECT 30.835 4.055 31.125 4.345 ;
      RECT 30.835 11.815 31.125 12.105 ;
      RECT 30.850 4.345 31.110 11.815 ;
      RECT 32.205 6.385 34.055 7.940 ;
      RECT 32.985 2.185 33.275 2.475 ;
      RECT 33.000 2.475 33.260 6.385 ;
  END
END erdal_buf_1

END LIBRARY
