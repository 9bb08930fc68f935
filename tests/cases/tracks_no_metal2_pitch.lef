# ----------------------------------------------------------------------
# tracks_no_metal2_pitch.lef    Technology LEF whose Metal2 lacks PITCH
# ----------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal1
  TYPE      ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH     0.42 ;
  OFFSET    0.0 ;
  WIDTH     0.16 ;
END Metal1

LAYER Via1
  TYPE CUT ;
END Via1

LAYER Metal2
  TYPE      ROUTING ;
  DIRECTION VERTICAL ;
  OFFSET    0.0 ;
  WIDTH     0.20 ;
END Metal2

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.145 -0.1 0.145 0.1 ;
END Via1_XX

END LIBRARY
