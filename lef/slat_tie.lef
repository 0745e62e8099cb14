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
        RECT 0.200 2.415 0.920 2.625 ;
        RECT 0.250 2.625 0.410 2.850 ;
        RECT 0.200 2.850 0.460 3.030 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1700 ;
    PORT
      LAYER Metal1 ;
        RECT 1.220 0.330 1.480 0.510 ;
        RECT 1.015 0.735 1.270 0.945 ;
        RECT 1.270 0.510 1.430 0.945 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.710 2.850 0.970 3.030 ;
        RECT 0.760 3.030 0.920 3.210 ;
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
        RECT 0.760 0.150 0.920 0.330 ;
        RECT 0.710 0.330 0.970 0.510 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.330 0.460 0.510 ;
      RECT 0.250 0.510 0.410 1.155 ;
      RECT 0.250 1.155 0.665 1.365 ;
      RECT 0.505 1.365 0.665 1.575 ;
      RECT 0.455 1.575 0.715 1.785 ;
      RECT 0.965 1.575 1.430 1.785 ;
      RECT 1.270 1.785 1.430 2.850 ;
      RECT 1.220 2.850 1.480 3.030 ;
  END
END slat_tie

END LIBRARY
