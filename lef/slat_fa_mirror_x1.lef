# Written by slat.leaf --placed from cells/slat_fa_mirror_x1.cdl and cells/slat_fa_mirror_x1.place.yaml; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO slat_fa_mirror_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN slat_fa_mirror_x1 0 0 ;
  SIZE 8.160 BY 3.360 ;
  SYMMETRY X Y ;
  SITE SlatSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9568 ;
    PORT
      LAYER Metal1 ;
        RECT 1.460 1.155 7.010 1.365 ;
        RECT 1.460 1.365 1.620 1.810 ;
        RECT 2.480 1.365 2.640 1.810 ;
        RECT 4.520 1.365 4.680 1.810 ;
        RECT 7.010 1.155 7.170 1.810 ;
      LAYER Metal2 ;
        RECT 4.460 0.900 4.660 1.620 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9568 ;
    PORT
      LAYER Metal1 ;
        RECT 0.980 1.155 1.140 1.575 ;
        RECT 0.915 1.575 1.205 1.785 ;
        RECT 2.925 1.575 2.990 1.785 ;
        RECT 0.980 1.785 1.140 1.810 ;
        RECT 2.990 1.550 4.170 1.810 ;
        RECT 6.530 1.550 6.690 1.995 ;
        RECT 6.465 1.995 6.755 2.205 ;
      LAYER Metal2 ;
        RECT 3.500 1.320 3.700 2.040 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7176 ;
    PORT
      LAYER Metal1 ;
        RECT 5.030 1.550 5.190 1.575 ;
        RECT 4.965 1.575 5.255 1.785 ;
        RECT 5.985 1.575 6.050 1.785 ;
        RECT 6.210 1.575 6.275 1.785 ;
        RECT 1.970 1.550 2.130 1.995 ;
        RECT 1.970 1.995 5.030 2.205 ;
        RECT 5.030 1.785 5.190 2.205 ;
        RECT 6.050 1.550 6.210 2.205 ;
      LAYER Metal2 ;
        RECT 2.540 1.955 2.740 2.675 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6256 ;
    PORT
      LAYER Metal1 ;
        RECT 7.725 0.330 7.985 0.510 ;
        RECT 7.775 0.510 7.935 0.735 ;
        RECT 7.265 0.735 8.000 0.945 ;
        RECT 7.710 2.415 8.000 2.625 ;
        RECT 7.775 2.625 7.935 2.850 ;
        RECT 7.725 2.850 7.985 3.030 ;
      LAYER Metal2 ;
        RECT 7.340 0.695 7.540 1.415 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6256 ;
    PORT
      LAYER Metal1 ;
        RECT 0.165 0.330 0.425 0.510 ;
        RECT 0.375 0.735 0.885 0.945 ;
        RECT 0.215 0.510 0.375 1.155 ;
        RECT 0.150 1.155 0.440 1.365 ;
        RECT 0.190 2.375 0.400 2.415 ;
        RECT 0.150 2.415 0.440 2.625 ;
        RECT 0.190 2.625 0.400 2.665 ;
        RECT 0.215 2.665 0.375 2.850 ;
        RECT 0.165 2.850 0.425 3.030 ;
      LAYER Metal2 ;
        RECT 0.620 0.480 0.820 1.200 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.675 2.850 0.935 3.030 ;
        RECT 2.685 2.850 2.945 3.030 ;
        RECT 3.705 2.850 3.965 3.030 ;
        RECT 4.725 2.850 4.985 3.030 ;
        RECT 7.215 2.850 7.475 3.030 ;
        RECT 0.725 3.030 0.885 3.210 ;
        RECT 2.735 3.030 2.895 3.210 ;
        RECT 3.755 3.030 3.915 3.210 ;
        RECT 4.775 3.030 4.935 3.210 ;
        RECT 7.265 3.030 7.425 3.210 ;
        RECT 0.000 3.210 8.160 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 8.160 0.150 ;
        RECT 0.725 0.150 0.885 0.330 ;
        RECT 2.735 0.150 2.895 0.330 ;
        RECT 3.755 0.150 3.915 0.330 ;
        RECT 4.775 0.150 4.935 0.330 ;
        RECT 7.265 0.150 7.425 0.330 ;
        RECT 0.675 0.330 0.935 0.510 ;
        RECT 2.685 0.330 2.945 0.510 ;
        RECT 3.705 0.330 3.965 0.510 ;
        RECT 4.725 0.330 4.985 0.510 ;
        RECT 7.215 0.330 7.475 0.510 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.665 0.330 1.925 0.510 ;
      RECT 2.175 0.330 2.435 0.510 ;
      RECT 3.195 0.330 3.455 0.510 ;
      RECT 4.215 0.330 4.475 0.510 ;
      RECT 5.235 0.330 5.495 0.510 ;
      RECT 5.745 0.330 6.050 0.510 ;
      RECT 1.715 0.510 1.875 0.735 ;
      RECT 2.225 0.510 2.385 0.735 ;
      RECT 4.265 0.510 4.425 0.735 ;
      RECT 6.050 0.330 6.210 0.735 ;
      RECT 1.650 0.735 1.940 0.945 ;
      RECT 2.225 0.735 3.245 0.945 ;
      RECT 3.245 0.510 3.405 0.945 ;
      RECT 4.265 0.735 5.285 0.945 ;
      RECT 5.285 0.510 5.445 0.945 ;
      RECT 6.050 0.735 6.755 0.945 ;
      RECT 5.540 1.550 5.700 1.995 ;
      RECT 7.520 1.550 7.680 1.995 ;
      RECT 0.470 1.550 0.630 2.205 ;
      RECT 0.630 1.995 1.685 2.205 ;
      RECT 5.475 1.995 5.765 2.205 ;
      RECT 7.425 1.995 7.680 2.205 ;
      RECT 1.460 2.205 1.620 2.415 ;
      RECT 7.265 1.995 7.425 2.415 ;
      RECT 1.460 2.415 1.715 2.625 ;
      RECT 2.225 2.415 3.245 2.625 ;
      RECT 4.265 2.415 5.285 2.625 ;
      RECT 6.690 2.415 7.425 2.625 ;
      RECT 1.715 2.415 1.875 2.850 ;
      RECT 2.225 2.625 2.385 2.850 ;
      RECT 3.245 2.415 3.405 2.850 ;
      RECT 4.265 2.625 4.425 2.850 ;
      RECT 5.285 2.415 5.445 2.850 ;
      RECT 1.665 2.850 1.925 3.030 ;
      RECT 2.175 2.850 2.435 3.030 ;
      RECT 3.195 2.850 3.455 3.030 ;
      RECT 4.215 2.850 4.475 3.030 ;
      RECT 5.235 2.850 5.495 3.030 ;
      RECT 5.745 2.850 6.530 3.030 ;
      RECT 6.530 2.415 6.690 3.030 ;
    LAYER Via1 ;
      RECT 0.625 0.745 0.815 0.935 ;
      RECT 1.700 0.745 1.890 0.935 ;
      RECT 6.515 0.745 6.705 0.935 ;
      RECT 7.345 0.745 7.535 0.935 ;
      RECT 7.760 0.745 7.950 0.935 ;
      RECT 0.200 1.165 0.390 1.355 ;
      RECT 4.465 1.165 4.655 1.355 ;
      RECT 0.965 1.585 1.155 1.775 ;
      RECT 2.975 1.585 3.165 1.775 ;
      RECT 3.505 1.585 3.695 1.775 ;
      RECT 5.015 1.585 5.205 1.775 ;
      RECT 6.035 1.585 6.225 1.775 ;
      RECT 1.445 2.005 1.635 2.195 ;
      RECT 2.545 2.005 2.735 2.195 ;
      RECT 5.525 2.005 5.715 2.195 ;
      RECT 6.515 2.005 6.705 2.195 ;
      RECT 0.200 2.425 0.390 2.615 ;
      RECT 6.995 2.425 7.185 2.615 ;
      RECT 7.760 2.425 7.950 2.615 ;
    LAYER Metal2 ;
      RECT 6.510 0.695 6.710 0.740 ;
      RECT 1.440 0.740 4.190 0.940 ;
      RECT 6.465 0.740 6.755 0.940 ;
      RECT 2.205 1.160 2.970 1.360 ;
      RECT 0.960 1.535 1.160 1.580 ;
      RECT 2.970 1.160 3.170 1.580 ;
      RECT 0.915 1.580 1.205 1.780 ;
      RECT 1.950 1.580 2.205 1.780 ;
      RECT 2.205 1.360 2.405 1.780 ;
      RECT 2.925 1.580 3.215 1.780 ;
      RECT 4.965 1.580 6.275 1.780 ;
      RECT 6.510 0.940 6.710 1.780 ;
      RECT 6.710 1.580 7.190 1.780 ;
      RECT 1.440 0.940 1.640 2.000 ;
      RECT 1.395 2.000 1.685 2.200 ;
      RECT 3.990 0.940 4.190 2.200 ;
      RECT 4.190 2.000 5.765 2.200 ;
      RECT 6.230 2.000 6.755 2.200 ;
      RECT 0.195 1.115 0.395 2.420 ;
      RECT 0.960 1.780 1.160 2.420 ;
      RECT 2.970 1.780 3.170 2.420 ;
      RECT 6.990 1.780 7.190 2.420 ;
      RECT 7.755 0.695 7.955 2.420 ;
      RECT 0.150 2.420 0.440 2.620 ;
      RECT 0.960 2.420 1.950 2.620 ;
      RECT 1.950 1.780 2.150 2.620 ;
      RECT 2.970 2.420 6.030 2.620 ;
      RECT 6.030 2.000 6.230 2.620 ;
      RECT 6.945 2.420 7.235 2.620 ;
      RECT 7.710 2.420 8.000 2.620 ;
      RECT 0.195 2.620 0.395 2.665 ;
      RECT 7.755 2.620 7.955 2.665 ;
  END
END slat_fa_mirror_x1

END LIBRARY
