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
        RECT 0.435 1.550 1.105 1.810 ;
      LAYER Metal2 ;
        RECT 0.620 1.320 0.820 2.040 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6256 ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.330 1.155 0.510 ;
        RECT 0.095 0.735 0.945 0.945 ;
        RECT 0.945 0.510 1.105 0.945 ;
        RECT 0.095 0.945 0.255 1.995 ;
        RECT 0.095 1.995 0.435 2.205 ;
        RECT 0.435 1.995 0.595 2.415 ;
        RECT 0.435 2.415 0.945 2.625 ;
        RECT 0.945 2.415 1.105 2.850 ;
        RECT 0.895 2.850 1.155 3.030 ;
      LAYER Metal2 ;
        RECT 0.140 0.695 0.340 1.415 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 2.850 0.645 3.030 ;
        RECT 0.435 3.030 0.595 3.210 ;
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
        RECT 0.435 0.150 0.595 0.330 ;
        RECT 0.385 0.330 0.645 0.510 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.145 0.745 0.335 0.935 ;
      RECT 0.625 1.585 0.815 1.775 ;
  END
END slat_inv_x1

END LIBRARY
