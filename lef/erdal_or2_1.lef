VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO erdal_or2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN erdal_or2_1 0 0 ;
  SIZE 27.360 BY 17.640 ;
  SYMMETRY X Y ;
  SITE erdal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.070 5.630 13.330 6.430 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.550 5.630 13.810 6.430 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.350 7.900 6.610 8.700 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.830 7.900 7.090 8.700 ;
    END
  END Y_N
  PIN VBB
    DIRECTION INPUT ;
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
    DIRECTION INPUT ;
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
      RECT 0.275 14.300 1.675 16.800 ;
      RECT 1.055 5.885 1.345 6.175 ;
      RECT 1.345 5.910 4.325 6.150 ;
      RECT 2.425 8.180 6.335 8.420 ;
      RECT 2.425 8.420 4.275 8.920 ;
      RECT 2.875 8.920 4.275 16.260 ;
      RECT 3.000 6.385 3.700 7.940 ;
      RECT 6.335 8.155 6.625 8.445 ;
      RECT 6.815 8.155 7.105 8.420 ;
      RECT 6.815 8.420 7.105 8.445 ;
      RECT 7.105 8.180 17.675 8.420 ;
      RECT 9.075 5.910 13.055 6.150 ;
      RECT 9.125 8.420 17.675 9.580 ;
      RECT 9.700 6.385 10.400 7.940 ;
      RECT 11.400 9.580 12.800 16.260 ;
      RECT 13.055 5.885 13.345 6.175 ;
      RECT 13.535 5.885 13.825 6.175 ;
      RECT 13.825 5.910 17.725 6.150 ;
      RECT 14.000 14.300 15.400 16.800 ;
      RECT 16.400 6.385 17.100 7.940 ;
      RECT 17.835 11.480 18.135 13.440 ;
      RECT 18.390 0.840 19.790 3.310 ;
      RECT 23.035 5.910 24.985 6.150 ;
      RECT 23.085 8.180 24.935 8.300 ;
      RECT 23.085 8.300 24.985 8.920 ;
      RECT 23.585 8.920 24.985 13.440 ;
      RECT 23.660 6.385 24.360 7.940 ;
      RECT 23.860 1.350 24.160 3.310 ;
      RECT 23.860 5.580 24.160 5.910 ;
    LAYER Metal2 ;
      RECT 1.055 4.895 1.345 5.185 ;
      RECT 1.055 5.885 1.345 6.175 ;
      RECT 1.070 5.185 1.330 5.885 ;
      RECT 2.425 6.385 4.275 6.710 ;
      RECT 2.425 6.710 15.825 7.610 ;
      RECT 2.425 7.610 4.275 7.940 ;
      RECT 9.125 6.385 10.975 6.710 ;
      RECT 9.125 7.610 10.975 7.940 ;
      RECT 15.825 6.385 17.675 7.940 ;
      RECT 17.635 7.940 18.335 13.440 ;
      RECT 17.675 6.710 18.335 7.940 ;
      RECT 23.085 6.385 24.935 7.940 ;
      RECT 23.660 1.350 24.360 6.385 ;
  END
END erdal_or2_1

END LIBRARY
