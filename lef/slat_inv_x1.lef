# Written by slat.leaf from cells/slat_inv_x1.cdl; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO slat_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN slat_inv_x1 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SlatSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2392 ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 1.575 0.865 1.785 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6256 ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.330 0.895 0.510 ;
        RECT 0.685 0.510 0.845 0.735 ;
        RECT 0.635 0.735 0.895 0.945 ;
        RECT 0.685 0.945 0.845 1.365 ;
        RECT 0.845 1.155 1.280 1.365 ;
        RECT 1.120 1.365 1.280 1.995 ;
        RECT 0.845 1.995 1.345 2.205 ;
        RECT 0.685 1.995 0.845 2.415 ;
        RECT 0.635 2.415 0.895 2.625 ;
        RECT 0.685 2.625 0.845 2.850 ;
        RECT 0.635 2.850 0.895 3.030 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 2.415 0.385 2.625 ;
        RECT 0.175 2.625 0.335 2.850 ;
        RECT 0.125 2.850 0.385 3.030 ;
        RECT 0.175 3.030 0.335 3.210 ;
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
        RECT 0.175 0.150 0.335 0.330 ;
        RECT 0.125 0.330 0.385 0.510 ;
        RECT 0.175 0.510 0.335 0.735 ;
        RECT 0.125 0.735 0.385 0.945 ;
    END
  END VSS
END slat_inv_x1

END LIBRARY
