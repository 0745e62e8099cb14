# Written by slat.leaf from cells/slat_mux2_gdi_x1.cdl; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO slat_mux2_gdi_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN slat_mux2_gdi_x1 0 0 ;
  SIZE 3.360 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SlatSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3740 ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 2.415 1.390 2.625 ;
        RECT 0.975 2.415 1.135 2.850 ;
        RECT 0.925 2.850 1.185 3.030 ;
      LAYER Metal2 ;
        RECT 1.100 1.945 1.300 2.665 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2516 ;
    PORT
      LAYER Metal1 ;
        RECT 0.925 0.330 1.185 0.510 ;
        RECT 0.975 0.510 1.135 1.365 ;
        RECT 1.135 1.155 1.390 1.365 ;
        RECT 1.230 1.365 1.390 1.995 ;
        RECT 1.230 1.995 1.900 2.205 ;
      LAYER Metal2 ;
        RECT 1.580 1.955 1.780 2.675 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2392 ;
    PORT
      LAYER Metal1 ;
        RECT 0.465 1.550 0.880 1.810 ;
      LAYER Metal2 ;
        RECT 0.620 1.320 0.820 2.040 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6256 ;
    PORT
      LAYER Metal1 ;
        RECT 2.455 0.330 2.715 0.510 ;
        RECT 2.505 0.510 2.665 0.735 ;
        RECT 2.250 0.735 3.015 0.945 ;
        RECT 3.015 0.735 3.175 1.155 ;
        RECT 2.950 1.155 3.240 1.365 ;
        RECT 2.950 1.995 3.240 2.205 ;
        RECT 3.015 2.205 3.175 2.850 ;
        RECT 2.965 2.850 3.225 3.030 ;
      LAYER Metal2 ;
        RECT 2.540 0.480 2.740 1.200 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.435 2.850 1.695 3.030 ;
        RECT 2.455 2.850 2.715 3.030 ;
        RECT 1.485 3.030 1.645 3.210 ;
        RECT 2.505 3.030 2.665 3.210 ;
        RECT 0.000 3.210 3.360 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 3.360 0.150 ;
        RECT 1.995 0.150 2.155 0.330 ;
        RECT 3.015 0.150 3.175 0.330 ;
        RECT 1.945 0.330 2.205 0.510 ;
        RECT 2.965 0.330 3.225 0.510 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.415 0.330 0.675 0.510 ;
      RECT 1.435 0.330 1.695 0.510 ;
      RECT 0.465 0.510 0.625 0.695 ;
      RECT 0.440 0.695 0.650 0.735 ;
      RECT 0.400 0.735 0.690 0.945 ;
      RECT 1.485 0.510 1.645 0.945 ;
      RECT 1.645 0.735 1.900 0.945 ;
      RECT 0.440 0.945 0.650 0.985 ;
      RECT 1.740 0.945 1.900 1.365 ;
      RECT 1.900 1.155 2.505 1.365 ;
      RECT 2.505 1.155 2.665 1.550 ;
      RECT 2.155 1.575 2.220 1.785 ;
      RECT 2.440 1.575 2.505 1.785 ;
      RECT 1.740 1.550 2.155 1.810 ;
      RECT 2.505 1.550 2.920 1.810 ;
      RECT 2.155 2.415 2.730 2.625 ;
      RECT 0.100 2.375 0.310 2.665 ;
      RECT 1.995 2.415 2.155 2.850 ;
      RECT 0.125 2.665 0.285 3.030 ;
      RECT 0.285 2.850 0.675 3.030 ;
      RECT 1.945 2.850 2.205 3.030 ;
    LAYER Via1 ;
      RECT 0.450 0.745 0.640 0.935 ;
      RECT 2.545 0.745 2.735 0.935 ;
      RECT 3.000 1.165 3.190 1.355 ;
      RECT 0.625 1.585 0.815 1.775 ;
      RECT 1.980 1.585 2.170 1.775 ;
      RECT 2.490 1.585 2.680 1.775 ;
      RECT 1.585 2.005 1.775 2.195 ;
      RECT 3.000 2.005 3.190 2.195 ;
      RECT 0.110 2.425 0.300 2.615 ;
      RECT 1.105 2.425 1.295 2.615 ;
      RECT 2.490 2.425 2.680 2.615 ;
    LAYER Metal2 ;
      RECT 0.105 0.740 1.975 0.940 ;
      RECT 1.975 0.740 2.175 1.580 ;
      RECT 1.930 1.580 2.220 1.780 ;
      RECT 2.440 1.580 2.730 1.780 ;
      RECT 1.975 1.780 2.175 1.825 ;
      RECT 2.995 1.115 3.195 2.000 ;
      RECT 2.950 2.000 3.240 2.200 ;
      RECT 2.995 2.200 3.195 2.245 ;
      RECT 0.105 0.940 0.305 2.665 ;
      RECT 2.485 1.780 2.685 2.665 ;
  END
END slat_mux2_gdi_x1

END LIBRARY
