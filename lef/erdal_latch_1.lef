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
        RECT 13.550 9.550 13.810 12.190 ;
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
      RECT 2.425 8.180 5.900 10.250 ;
      RECT 3.000 6.385 3.700 7.940 ;
      RECT 4.950 5.910 5.450 8.180 ;
      RECT 5.450 5.910 11.025 6.150 ;
      RECT 9.125 8.180 16.525 9.580 ;
      RECT 9.700 6.385 10.400 7.940 ;
      RECT 13.055 11.195 13.345 11.485 ;
      RECT 13.100 9.580 13.300 11.195 ;
      RECT 13.925 14.300 15.325 16.800 ;
      RECT 15.775 5.910 19.775 6.150 ;
      RECT 16.400 6.385 17.100 7.940 ;
      RECT 16.525 8.180 17.925 16.260 ;
      RECT 19.775 5.885 20.065 6.175 ;
      RECT 20.255 5.885 20.545 6.175 ;
      RECT 20.545 5.910 24.425 6.150 ;
      RECT 22.275 8.180 24.375 8.920 ;
      RECT 22.275 8.920 23.675 16.260 ;
      RECT 23.100 6.385 23.800 7.940 ;
      RECT 24.600 6.810 26.000 9.580 ;
      RECT 24.875 14.300 26.275 16.800 ;
      RECT 26.000 8.180 31.075 9.580 ;
      RECT 29.175 5.910 33.215 6.150 ;
      RECT 29.800 6.385 30.500 7.940 ;
      RECT 33.215 5.885 33.505 6.175 ;
      RECT 33.695 5.885 33.985 6.175 ;
      RECT 33.985 5.910 37.825 6.150 ;
      RECT 35.925 8.180 37.775 9.580 ;
      RECT 36.500 6.385 37.200 7.940 ;
      RECT 37.930 0.840 39.330 3.310 ;
      RECT 38.000 6.810 39.400 9.580 ;
      RECT 39.400 8.180 44.475 9.580 ;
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
      RECT 4.850 9.550 13.550 10.250 ;
      RECT 9.125 6.385 10.975 7.940 ;
      RECT 10.150 7.940 10.850 9.170 ;
      RECT 10.850 8.470 37.200 9.170 ;
      RECT 13.070 11.195 13.330 11.210 ;
      RECT 13.810 9.550 23.325 10.250 ;
      RECT 15.825 6.385 17.675 6.710 ;
      RECT 15.825 6.710 22.525 7.610 ;
      RECT 15.825 7.610 17.675 7.940 ;
      RECT 22.525 6.385 24.375 7.940 ;
      RECT 24.375 6.710 25.650 7.610 ;
      RECT 29.225 6.385 31.075 6.710 ;
      RECT 29.225 6.710 35.925 7.610 ;
      RECT 29.225 7.610 31.075 7.940 ;
      RECT 35.925 6.385 37.775 7.940 ;
      RECT 37.775 6.710 39.050 7.610 ;
      RECT 42.625 6.385 44.475 7.940 ;
      RECT 43.200 1.350 43.900 6.385 ;
  END
END erdal_latch_1

END LIBRARY
