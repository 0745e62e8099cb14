# Written by slat.leaf from cells/slat_tap.cdl; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO slat_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN slat_tap 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SlatSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 2.400 0.800 3.210 ;
        RECT 0.000 3.210 1.440 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.440 0.150 ;
        RECT 0.420 0.150 1.020 0.470 ;
    END
  END VSS
END slat_tap

END LIBRARY
