VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO erdal_latch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN erdal_latch_1 0 0 ;
  SIZE 47.040 BY 17.640 ;
  SYMMETRY X Y ;
  SITE erdal_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.230 5.630 33.490 6.430 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.710 5.630 33.970 6.430 ;
    END
  END CLK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.790 5.630 20.050 6.430 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.270 5.630 20.530 6.430 ;
    END
  END D_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.550 9.410 13.810 12.190 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.070 11.210 13.330 12.190 ;
    END
  END Q_N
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
      RECT 1.605 11.195 1.895 11.485 ;
      RECT 1.630 5.910 4.325 6.150 ;
      RECT 1.630 6.150 1.870 11.195 ;
      RECT 2.425 8.180 4.175 8.420 ;
      RECT 3.000 6.385 3.700 7.940 ;
      RECT 4.175 8.100 4.700 8.500 ;
      RECT 4.395 9.515 5.505 9.805 ;
      RECT 4.700 5.910 11.025 6.150 ;
      RECT 4.700 6.150 5.200 9.515 ;
      RECT 9.125 8.180 17.675 8.420 ;
      RECT 9.700 6.385 10.400 7.940 ;
      RECT 10.875 8.100 15.925 8.180 ;
      RECT 10.875 8.420 15.925 8.500 ;
      RECT 13.055 11.195 13.345 11.485 ;
      RECT 13.100 8.500 13.300 11.195 ;
      RECT 14.475 14.300 14.775 16.800 ;
      RECT 15.775 5.910 19.775 6.150 ;
      RECT 16.400 6.385 17.100 7.940 ;
      RECT 16.975 8.420 17.475 14.600 ;
      RECT 17.075 14.600 17.375 16.260 ;
      RECT 19.775 5.885 20.065 6.175 ;
      RECT 20.255 5.885 20.545 6.175 ;
      RECT 20.545 5.910 24.425 6.150 ;
      RECT 22.420 9.515 23.530 9.805 ;
      RECT 22.525 8.180 24.375 8.420 ;
      RECT 22.725 8.420 23.225 9.515 ;
      RECT 22.725 9.805 23.225 14.600 ;
      RECT 22.825 14.600 23.125 16.260 ;
      RECT 23.100 6.385 23.800 7.940 ;
      RECT 24.700 6.810 25.400 7.510 ;
      RECT 24.800 7.510 25.300 8.550 ;
      RECT 25.300 8.180 31.075 8.420 ;
      RECT 25.425 14.300 25.725 16.800 ;
      RECT 29.175 5.910 33.215 6.150 ;
      RECT 29.800 6.385 30.500 7.940 ;
      RECT 33.215 5.885 33.505 6.175 ;
      RECT 33.695 5.885 33.985 6.175 ;
      RECT 33.985 5.910 37.825 6.150 ;
      RECT 34.900 7.950 35.600 8.650 ;
      RECT 35.600 8.180 37.775 8.420 ;
      RECT 36.500 6.385 37.200 7.940 ;
      RECT 38.100 6.810 38.800 7.510 ;
      RECT 38.200 7.510 38.700 8.550 ;
      RECT 38.480 0.840 38.780 3.310 ;
      RECT 38.700 8.180 44.475 8.420 ;
      RECT 42.575 5.910 44.525 6.150 ;
      RECT 43.200 6.385 43.900 7.940 ;
      RECT 43.400 1.350 43.700 3.310 ;
      RECT 43.400 5.580 43.700 5.910 ;
    LAYER Metal2 ;
      RECT 1.605 11.195 1.895 11.485 ;
      RECT 1.895 11.210 13.070 11.470 ;
      RECT 2.425 6.385 4.275 6.710 ;
      RECT 2.425 6.710 9.125 7.610 ;
      RECT 2.425 7.610 4.275 7.940 ;
      RECT 4.395 9.515 4.700 9.805 ;
      RECT 4.700 9.410 13.550 9.910 ;
      RECT 9.125 6.385 10.975 7.940 ;
      RECT 10.250 7.940 10.750 8.570 ;
      RECT 10.250 8.570 34.900 9.070 ;
      RECT 13.070 11.195 13.330 11.210 ;
      RECT 13.810 9.410 23.225 9.910 ;
      RECT 15.825 6.385 17.675 6.710 ;
      RECT 15.825 6.710 22.525 7.610 ;
      RECT 15.825 7.610 17.675 7.940 ;
      RECT 22.525 6.385 24.375 7.940 ;
      RECT 23.225 9.515 23.530 9.805 ;
      RECT 24.375 6.710 25.400 7.610 ;
      RECT 29.225 6.385 31.075 6.710 ;
      RECT 29.225 6.710 35.925 7.610 ;
      RECT 29.225 7.610 31.075 7.940 ;
      RECT 34.900 7.950 35.600 8.650 ;
      RECT 34.900 8.650 35.500 9.070 ;
      RECT 35.925 6.385 37.775 7.940 ;
      RECT 37.775 6.710 38.800 7.610 ;
      RECT 42.625 6.385 44.475 7.940 ;
      RECT 43.405 2.185 43.695 2.475 ;
      RECT 43.420 2.475 43.680 6.385 ;
  END
END erdal_latch_1

END LIBRARY
