VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO erdal_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN erdal_bias_1 0 0 ;
  SIZE 27.360 BY 17.640 ;
  SYMMETRY X Y ;
  SITE erdal_site ;
  PIN VBB
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.920 27.360 5.160 ;
    END
  END VBB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 16.800 27.360 18.480 ;
    END
  END VCC
  PIN VCS
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.340 27.360 5.580 ;
    END
  END VCS
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.840 27.360 0.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.290 1.435 0.490 1.725 ;
      RECT 0.490 1.350 0.790 1.810 ;
      RECT 0.790 1.435 0.990 1.725 ;
      RECT 2.375 5.910 4.325 6.130 ;
      RECT 2.375 6.130 4.325 6.150 ;
      RECT 2.425 8.180 4.275 8.920 ;
      RECT 3.000 6.385 3.700 7.940 ;
      RECT 4.325 5.930 5.780 6.130 ;
      RECT 4.980 11.480 6.380 16.260 ;
      RECT 5.580 6.130 5.780 11.480 ;
      RECT 7.950 0.840 9.350 1.810 ;
      RECT 9.075 5.910 11.025 6.150 ;
      RECT 9.125 8.180 10.975 8.300 ;
      RECT 9.125 8.300 11.300 8.920 ;
      RECT 9.700 6.385 10.400 7.940 ;
      RECT 9.900 5.580 10.200 5.910 ;
      RECT 9.900 8.920 11.300 13.440 ;
      RECT 10.050 1.350 10.350 3.310 ;
      RECT 12.390 14.300 13.790 16.800 ;
      RECT 14.280 14.430 14.480 15.130 ;
      RECT 14.420 0.840 15.820 3.310 ;
      RECT 14.480 14.300 14.780 15.260 ;
      RECT 14.780 14.430 14.980 15.130 ;
      RECT 16.335 5.910 18.285 6.150 ;
      RECT 16.350 8.300 18.235 8.920 ;
      RECT 16.350 8.920 17.750 13.440 ;
      RECT 16.385 8.180 18.235 8.300 ;
      RECT 16.960 6.385 17.660 7.940 ;
      RECT 17.160 1.350 17.460 3.310 ;
      RECT 17.160 5.580 17.460 5.910 ;
      RECT 21.530 0.840 22.930 3.310 ;
      RECT 21.800 14.300 23.200 16.800 ;
      RECT 22.330 8.155 22.620 8.300 ;
      RECT 22.330 8.300 25.140 8.420 ;
      RECT 22.330 8.420 22.620 8.445 ;
      RECT 22.620 8.180 24.935 8.300 ;
      RECT 23.035 5.910 26.380 6.150 ;
      RECT 23.085 8.420 25.140 8.920 ;
      RECT 23.200 11.480 23.500 13.440 ;
      RECT 23.660 6.385 24.360 7.940 ;
      RECT 23.740 8.920 25.140 16.260 ;
      RECT 25.360 14.300 26.760 16.800 ;
      RECT 26.140 6.150 26.380 14.300 ;
    LAYER Metal2 ;
      RECT 0.290 1.230 0.990 4.550 ;
      RECT 0.990 3.850 3.700 4.550 ;
      RECT 2.425 6.385 4.275 7.940 ;
      RECT 3.000 4.550 3.700 6.385 ;
      RECT 3.550 8.200 4.250 10.010 ;
      RECT 4.250 9.310 14.280 10.010 ;
      RECT 9.125 6.385 10.975 7.940 ;
      RECT 9.850 1.350 10.550 6.385 ;
      RECT 14.280 9.310 14.980 15.130 ;
      RECT 16.385 6.385 18.235 7.940 ;
      RECT 16.960 1.350 17.660 6.385 ;
      RECT 22.330 4.895 22.620 5.185 ;
      RECT 22.330 8.155 22.620 8.445 ;
      RECT 22.345 5.185 22.605 8.155 ;
      RECT 23.000 7.160 24.935 7.940 ;
      RECT 23.000 7.940 23.700 13.440 ;
      RECT 23.085 6.385 24.935 7.160 ;
  END
END erdal_bias_1

END LIBRARY
