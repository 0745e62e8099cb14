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
        RECT 1.100 2.415 1.355 2.625 ;
        RECT 0.940 2.415 1.100 2.850 ;
        RECT 0.890 2.850 1.150 3.030 ;
      LAYER Metal2 ;
        RECT 1.100 2.160 1.300 2.880 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2516 ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 0.330 1.150 0.510 ;
        RECT 0.620 0.735 0.940 0.945 ;
        RECT 0.940 0.510 1.100 0.945 ;
        RECT 1.195 1.550 1.355 1.575 ;
        RECT 1.130 1.575 1.420 1.785 ;
        RECT 1.195 1.785 1.355 2.205 ;
        RECT 1.355 1.995 1.865 2.205 ;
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
        RECT 0.090 1.550 0.845 1.810 ;
      LAYER Metal2 ;
        RECT 0.140 1.535 0.340 2.255 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6256 ;
    PORT
      LAYER Metal1 ;
        RECT 2.420 0.330 2.680 0.510 ;
        RECT 2.470 0.510 2.630 0.945 ;
        RECT 2.630 0.735 3.205 0.945 ;
        RECT 2.915 1.995 3.205 2.205 ;
        RECT 2.980 2.205 3.140 2.850 ;
        RECT 2.930 2.850 3.190 3.030 ;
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
        RECT 1.400 2.850 1.660 3.030 ;
        RECT 2.420 2.850 2.680 3.030 ;
        RECT 1.450 3.030 1.610 3.210 ;
        RECT 2.470 3.030 2.630 3.210 ;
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
        RECT 1.960 0.150 2.120 0.330 ;
        RECT 2.980 0.150 3.140 0.330 ;
        RECT 1.910 0.330 2.170 0.510 ;
        RECT 2.930 0.330 3.190 0.510 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.090 0.330 0.640 0.510 ;
      RECT 1.400 0.330 1.660 0.510 ;
      RECT 1.450 0.510 1.610 0.945 ;
      RECT 1.610 0.735 2.185 0.945 ;
      RECT 0.090 0.510 0.250 1.365 ;
      RECT 0.250 1.155 1.705 1.365 ;
      RECT 2.405 1.575 2.470 1.785 ;
      RECT 1.705 1.155 1.865 1.810 ;
      RECT 2.470 1.550 2.885 1.810 ;
      RECT 0.430 1.995 0.910 2.205 ;
      RECT 2.470 1.810 2.630 2.415 ;
      RECT 2.120 2.415 2.630 2.625 ;
      RECT 0.430 2.205 0.590 2.850 ;
      RECT 1.960 2.415 2.120 2.850 ;
      RECT 0.380 2.850 0.640 3.030 ;
      RECT 1.910 2.850 2.170 3.030 ;
    LAYER Via1 ;
      RECT 0.670 0.745 0.860 0.935 ;
      RECT 1.945 0.745 2.135 0.935 ;
      RECT 2.545 0.745 2.735 0.935 ;
      RECT 2.965 0.745 3.155 0.935 ;
      RECT 0.670 1.165 0.860 1.355 ;
      RECT 0.145 1.585 0.335 1.775 ;
      RECT 1.180 1.585 1.370 1.775 ;
      RECT 2.455 1.585 2.645 1.775 ;
      RECT 0.670 2.005 0.860 2.195 ;
      RECT 1.585 2.005 1.775 2.195 ;
      RECT 2.965 2.005 3.155 2.195 ;
      RECT 1.105 2.425 1.295 2.615 ;
    LAYER Metal2 ;
      RECT 1.940 0.695 2.140 0.740 ;
      RECT 0.620 0.740 1.375 0.940 ;
      RECT 1.895 0.740 2.185 0.940 ;
      RECT 0.620 1.160 0.910 1.360 ;
      RECT 1.175 0.940 1.375 1.580 ;
      RECT 1.940 0.940 2.140 1.580 ;
      RECT 1.130 1.580 1.420 1.780 ;
      RECT 1.940 1.580 2.450 1.780 ;
      RECT 2.650 1.580 2.695 1.780 ;
      RECT 1.175 1.780 1.375 1.825 ;
      RECT 2.450 1.535 2.650 1.825 ;
      RECT 0.665 1.360 0.865 2.245 ;
      RECT 2.960 0.695 3.160 2.245 ;
  END
END slat_mux2_gdi_x1

END LIBRARY
