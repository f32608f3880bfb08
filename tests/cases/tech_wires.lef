VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.16 ;
  RESISTANCE RPERSQ 0.125 ;
  DCCURRENTDENSITY AVERAGE 1.5 ; # mA/um
END Metal1

LAYER Via1
  TYPE CUT ;
  RESISTANCE 10 ;
  DCCURRENTDENSITY AVERAGE 0.5 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.20 ;
  RESISTANCE RPERSQ 0.1 ;
  DCCURRENTDENSITY AVERAGE 2.5 ;
END Metal2

END LIBRARY
