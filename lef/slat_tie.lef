# Written by slat.leaf from cells/slat_tie.cdl; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO slat_tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN slat_tie 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SlatSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2516 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.415 1.100 2.625 ;
        RECT 0.175 2.415 0.335 2.850 ;
        RECT 0.125 2.850 0.385 3.030 ;
      LAYER Metal2 ;
        RECT 0.620 1.945 0.820 2.665 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1700 ;
    PORT
      LAYER Metal1 ;
        RECT 1.145 0.330 1.405 0.510 ;
        RECT 0.940 0.735 1.195 0.945 ;
        RECT 1.195 0.510 1.355 0.945 ;
      LAYER Metal2 ;
        RECT 1.100 0.695 1.300 1.415 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 2.850 0.895 3.030 ;
        RECT 0.685 3.030 0.845 3.210 ;
        RECT 0.000 3.210 1.920 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
        RECT 0.685 0.150 0.845 0.330 ;
        RECT 0.635 0.330 0.895 0.510 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.330 0.385 0.510 ;
      RECT 0.175 0.510 0.335 1.155 ;
      RECT 0.175 1.155 0.590 1.365 ;
      RECT 0.430 1.365 0.590 1.810 ;
      RECT 0.940 1.550 1.100 2.205 ;
      RECT 1.100 1.995 1.695 2.205 ;
      RECT 1.535 2.205 1.695 2.850 ;
      RECT 1.145 2.850 1.695 3.030 ;
    LAYER Via1 ;
      RECT 1.105 0.745 1.295 0.935 ;
      RECT 0.625 2.425 0.815 2.615 ;
  END
END slat_tie

END LIBRARY
