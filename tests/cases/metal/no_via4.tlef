# Layers of a technology LEF with current limits, for the metal tests

LAYER li1
  TYPE ROUTING ;
  WIDTH 0.17 ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;
  DCCURRENTDENSITY AVERAGE 0.36 ;
END mcon

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  DCCURRENTDENSITY AVERAGE 2.8 ;
  ACCURRENTDENSITY RMS 6.1 ;
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  DCCURRENTDENSITY AVERAGE 0.29 ;
END via

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.14 ;
  DCCURRENTDENSITY AVERAGE 2.8 ;
  ACCURRENTDENSITY RMS 6.1 ;
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via2

LAYER met3
  TYPE ROUTING ;
  WIDTH 0.3 ;
  DCCURRENTDENSITY AVERAGE 6.8 ;
  ACCURRENTDENSITY RMS 14.9 ;
END met3

LAYER via3
  TYPE CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via3

LAYER met4
  TYPE ROUTING ;
  WIDTH 0.3 ;
  DCCURRENTDENSITY AVERAGE 6.8 ;
  ACCURRENTDENSITY RMS 14.9 ;
END met4

LAYER via5
  TYPE CUT ;
  WIDTH 0.8 ;
  DCCURRENTDENSITY AVERAGE 2.49 ;
END via5

LAYER met5
  TYPE ROUTING ;
  WIDTH 1.6 ;
  DCCURRENTDENSITY AVERAGE 10.17 ;
  ACCURRENTDENSITY RMS 22.34 ;
END met5
