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
        RECT 0.615 2.415 0.870 2.625 ;
        RECT 0.455 2.415 0.615 2.850 ;
        RECT 0.405 2.850 0.665 3.030 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1700 ;
    PORT
      LAYER Metal1 ;
        RECT 1.425 0.330 1.685 0.510 ;
        RECT 0.965 0.735 1.475 0.945 ;
        RECT 1.475 0.510 1.635 0.945 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.915 2.850 1.175 3.030 ;
        RECT 0.965 3.030 1.125 3.210 ;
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
        RECT 0.965 0.150 1.125 0.330 ;
        RECT 0.915 0.330 1.175 0.510 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.405 0.330 0.665 0.510 ;
      RECT 0.455 0.510 0.615 1.155 ;
      RECT 0.455 1.155 0.870 1.365 ;
      RECT 0.710 1.365 0.870 1.810 ;
      RECT 1.220 1.550 1.380 1.995 ;
      RECT 1.220 1.995 1.635 2.205 ;
      RECT 1.475 2.205 1.635 2.850 ;
      RECT 1.425 2.850 1.685 3.030 ;
  END
END slat_tie

END LIBRARY
