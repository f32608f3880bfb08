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
      RECT 0.490 1.350 0.790 1.810 ;
      RECT 2.375 5.910 4.325 6.130 ;
      RECT 2.375 6.130 4.325 6.150 ;
      RECT 2.425 8.180 3.755 8.420 ;
      RECT 3.000 6.385 3.700 7.940 ;
      RECT 3.755 8.155 4.045 8.445 ;
      RECT 4.045 8.180 4.275 8.420 ;
      RECT 4.325 5.930 5.780 6.130 ;
      RECT 5.530 11.480 5.830 13.440 ;
      RECT 5.530 14.300 5.830 16.260 ;
      RECT 5.580 6.130 5.780 11.480 ;
      RECT 5.580 13.440 5.780 14.300 ;
      RECT 9.050 0.840 9.350 1.810 ;
      RECT 9.075 5.910 11.025 6.150 ;
      RECT 9.125 8.180 10.975 8.420 ;
      RECT 9.700 6.385 10.400 7.940 ;
      RECT 9.900 5.580 10.200 5.910 ;
      RECT 10.050 1.350 10.350 3.310 ;
      RECT 10.450 11.480 10.750 13.440 ;
      RECT 10.500 8.420 10.700 11.480 ;
      RECT 13.490 14.300 13.790 16.800 ;
      RECT 14.480 14.300 14.780 15.260 ;
      RECT 14.970 0.840 15.270 3.310 ;
      RECT 16.335 5.910 18.285 6.150 ;
      RECT 16.385 8.180 18.235 8.420 ;
      RECT 16.960 6.385 17.660 7.940 ;
      RECT 17.160 1.350 17.460 3.310 ;
      RECT 17.160 5.580 17.460 5.910 ;
      RECT 17.650 11.480 17.950 13.440 ;
      RECT 17.700 8.420 17.900 11.480 ;
      RECT 22.080 0.840 22.380 3.310 ;
      RECT 22.330 8.155 22.620 8.420 ;
      RECT 22.330 8.420 22.620 8.445 ;
      RECT 22.620 8.180 24.935 8.420 ;
      RECT 22.900 14.300 23.200 16.800 ;
      RECT 23.035 5.910 26.380 6.150 ;
      RECT 23.660 6.385 24.360 7.940 ;
      RECT 23.890 14.300 24.190 16.260 ;
      RECT 23.940 8.420 24.140 14.300 ;
      RECT 24.500 11.480 24.800 13.440 ;
      RECT 25.340 14.300 25.640 16.800 ;
      RECT 26.140 6.150 26.380 16.800 ;
    LAYER Metal2 ;
      RECT 0.495 1.435 0.785 1.725 ;
      RECT 0.495 5.315 0.785 5.605 ;
      RECT 0.510 1.725 0.770 5.315 ;
      RECT 2.425 6.385 4.275 7.940 ;
      RECT 3.205 5.315 3.495 5.605 ;
      RECT 3.220 5.605 3.480 6.385 ;
      RECT 3.755 8.155 4.045 8.445 ;
      RECT 3.770 8.445 4.030 9.790 ;
      RECT 4.030 9.530 14.500 9.790 ;
      RECT 9.125 6.385 10.975 7.940 ;
      RECT 10.055 2.185 10.345 2.475 ;
      RECT 10.070 2.475 10.330 6.385 ;
      RECT 14.485 14.635 14.775 14.925 ;
      RECT 14.500 9.530 14.760 14.635 ;
      RECT 16.385 6.385 18.235 7.940 ;
      RECT 17.165 2.185 17.455 2.475 ;
      RECT 17.180 2.475 17.440 6.385 ;
      RECT 22.330 4.895 22.620 5.185 ;
      RECT 22.330 8.155 22.620 8.445 ;
      RECT 22.345 5.185 22.605 8.155 ;
      RECT 23.085 6.385 24.935 7.940 ;
      RECT 24.505 12.315 24.795 12.605 ;
      RECT 24.520 7.940 24.780 12.315 ;
  END
END erdal_bias_1

END LIBRARY
