# ----------------------------------------------------------------------------
# skcell7t_xor2_tg.lef  Abstract written by skcellsynth from the drawn cell
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skcell7t_xor2_tg
  CLASS CORE ;
  FOREIGN skcell7t_xor2_tg ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 0.935 ;
        RECT 0.605 0.765 0.825 0.935 ;
        RECT 0.655 0.765 0.825 0.935 ;
        RECT 0.655 0.765 0.825 1.185 ;
        RECT 0.655 0.855 0.825 1.185 ;
        RECT 0.655 0.855 0.825 1.275 ;
        RECT 0.655 1.105 0.825 1.275 ;
        RECT 0.655 1.105 0.825 1.695 ;
        RECT 0.655 1.525 0.825 1.695 ;
        RECT 1.410 1.525 1.580 1.695 ;
        RECT 1.410 1.525 1.580 2.115 ;
        RECT 1.410 1.945 1.580 2.115 ;
        RECT 1.410 1.945 1.645 2.115 ;
        RECT 1.475 1.945 1.645 2.115 ;
        RECT 1.475 1.945 1.695 2.115 ;
        RECT 1.525 1.945 1.695 2.115 ;
        RECT 1.525 1.945 1.810 2.115 ;
        RECT 1.640 1.945 1.810 2.115 ;
        RECT 1.640 1.945 1.925 2.115 ;
        RECT 1.755 1.945 1.925 2.115 ;
        RECT 1.755 1.945 2.040 2.115 ;
        RECT 1.870 1.945 2.040 2.115 ;
        RECT 1.870 1.945 2.155 2.115 ;
        RECT 1.985 1.945 2.155 2.115 ;
        RECT 1.985 1.945 2.165 2.115 ;
        RECT 1.995 1.945 2.165 2.115 ;
        RECT 1.995 1.945 2.270 2.115 ;
        RECT 2.100 1.945 2.270 2.115 ;
        RECT 2.100 1.945 2.380 2.115 ;
        RECT 2.210 1.945 2.380 2.115 ;
        RECT 2.210 1.945 2.385 2.115 ;
        RECT 2.215 1.945 2.385 2.115 ;
        RECT 2.215 1.945 2.500 2.115 ;
        RECT 2.330 1.945 2.500 2.115 ;
        RECT 2.330 1.945 2.505 2.115 ;
        RECT 2.335 1.945 2.505 2.115 ;
        RECT 2.335 1.945 2.615 2.115 ;
        RECT 2.445 1.945 2.615 2.115 ;
        RECT 2.445 1.945 2.730 2.115 ;
        RECT 2.560 1.945 2.730 2.115 ;
        RECT 2.560 1.945 2.845 2.115 ;
        RECT 2.675 1.945 2.845 2.115 ;
        RECT 2.675 1.945 2.960 2.115 ;
        RECT 2.790 1.945 2.960 2.115 ;
        RECT 2.790 1.945 3.075 2.115 ;
        RECT 2.905 1.945 3.075 2.115 ;
        RECT 2.905 1.945 3.185 2.115 ;
        RECT 3.015 0.855 3.185 1.185 ;
        RECT 3.015 0.855 3.185 1.275 ;
        RECT 3.015 1.105 3.185 1.275 ;
        RECT 3.015 1.105 3.185 1.695 ;
        RECT 3.015 1.525 3.185 1.695 ;
        RECT 3.015 1.525 3.185 2.115 ;
        RECT 3.015 1.945 3.185 2.115 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.215 0.765 4.385 0.935 ;
        RECT 4.215 0.765 4.385 1.185 ;
        RECT 4.215 0.765 4.455 0.935 ;
        RECT 4.215 0.855 4.385 1.185 ;
        RECT 4.285 0.765 4.455 0.935 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 1.045 -0.085 1.215 0.085 ;
        RECT 1.045 -0.085 1.215 0.595 ;
        RECT 1.045 0.265 1.215 0.595 ;
        RECT 4.605 -0.085 4.775 0.595 ;
        RECT 4.605 0.265 4.775 0.595 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.120 5.520 0.120 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.120 5.710 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 5.520 2.620 ;
      LAYER li1 ;
        RECT 0.000 2.295 5.520 2.465 ;
        RECT 1.045 1.445 1.215 2.115 ;
        RECT 1.045 1.525 1.235 1.695 ;
        RECT 1.065 1.525 1.235 1.695 ;
        RECT 1.065 1.525 1.235 2.115 ;
        RECT 1.065 1.945 1.235 2.115 ;
        RECT 1.065 1.945 1.235 2.465 ;
        RECT 1.065 2.295 1.235 2.465 ;
        RECT 4.605 1.445 4.775 2.115 ;
        RECT 4.605 1.525 4.800 1.695 ;
        RECT 4.630 1.525 4.800 1.695 ;
        RECT 4.630 1.525 4.800 2.115 ;
        RECT 4.630 1.945 4.800 2.115 ;
        RECT 4.630 1.945 4.800 2.465 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.035 0.265 5.205 0.595 ;
        RECT 5.035 0.345 5.260 0.515 ;
        RECT 5.035 1.105 5.205 1.275 ;
        RECT 5.035 1.105 5.205 1.775 ;
        RECT 5.035 1.105 5.260 1.275 ;
        RECT 5.035 1.445 5.205 1.775 ;
        RECT 5.090 0.345 5.260 0.515 ;
        RECT 5.090 0.345 5.260 0.935 ;
        RECT 5.090 0.765 5.260 0.935 ;
        RECT 5.090 0.765 5.260 1.105 ;
        RECT 5.090 0.765 5.375 0.935 ;
        RECT 5.090 0.935 5.260 1.105 ;
        RECT 5.090 0.935 5.260 1.275 ;
        RECT 5.090 1.105 5.260 1.275 ;
        RECT 5.205 0.765 5.375 0.935 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.145 0.345 0.315 0.515 ;
      RECT 0.145 0.345 0.315 0.935 ;
      RECT 0.145 0.345 0.430 0.515 ;
      RECT 0.145 0.765 0.315 0.935 ;
      RECT 0.145 0.765 0.315 1.105 ;
      RECT 0.145 0.935 0.315 1.105 ;
      RECT 0.145 0.935 0.315 1.275 ;
      RECT 0.145 1.105 0.315 1.275 ;
      RECT 0.145 1.105 0.430 1.275 ;
      RECT 0.260 0.345 0.430 0.515 ;
      RECT 0.260 0.345 0.485 0.515 ;
      RECT 0.260 1.105 0.430 1.275 ;
      RECT 0.260 1.105 0.430 1.695 ;
      RECT 0.260 1.525 0.430 1.695 ;
      RECT 0.260 1.525 0.485 1.695 ;
      RECT 0.315 0.265 0.485 0.595 ;
      RECT 0.315 1.445 0.485 1.775 ;
      RECT 1.135 0.855 1.305 1.185 ;
      RECT 1.135 0.935 1.350 1.105 ;
      RECT 1.180 0.935 1.350 1.105 ;
      RECT 1.180 0.935 1.430 1.105 ;
      RECT 1.260 0.935 1.430 1.105 ;
      RECT 1.260 0.935 1.465 1.105 ;
      RECT 1.295 0.765 1.465 0.935 ;
      RECT 1.295 0.765 1.465 1.105 ;
      RECT 1.295 0.935 1.465 1.105 ;
      RECT 1.475 0.265 1.645 0.595 ;
      RECT 1.475 0.345 1.695 0.515 ;
      RECT 1.525 0.345 1.695 0.515 ;
      RECT 1.525 0.345 1.810 0.515 ;
      RECT 1.640 0.345 1.810 0.515 ;
      RECT 1.640 0.345 1.810 0.935 ;
      RECT 1.640 0.765 1.810 0.935 ;
      RECT 1.640 0.765 1.925 0.935 ;
      RECT 1.755 0.765 1.925 0.935 ;
      RECT 1.755 0.765 1.925 1.105 ;
      RECT 1.755 0.935 1.925 1.105 ;
      RECT 1.755 0.935 1.925 1.275 ;
      RECT 1.755 1.105 1.925 1.275 ;
      RECT 1.755 1.105 1.925 1.695 ;
      RECT 1.755 1.525 1.925 1.695 ;
      RECT 1.755 1.525 2.040 1.695 ;
      RECT 1.870 1.525 2.040 1.695 ;
      RECT 1.870 1.525 2.155 1.695 ;
      RECT 1.925 1.445 1.995 1.525 ;
      RECT 1.985 1.525 2.155 1.695 ;
      RECT 1.985 1.525 2.165 1.695 ;
      RECT 1.995 0.265 2.165 0.595 ;
      RECT 1.995 1.445 2.165 1.775 ;
      RECT 1.995 1.525 2.270 1.695 ;
      RECT 2.100 1.105 2.270 1.275 ;
      RECT 2.100 1.105 2.380 1.275 ;
      RECT 2.100 1.525 2.270 1.695 ;
      RECT 2.100 1.525 2.380 1.695 ;
      RECT 2.210 0.935 2.380 1.105 ;
      RECT 2.210 0.935 2.380 1.275 ;
      RECT 2.210 0.935 2.385 1.105 ;
      RECT 2.210 1.105 2.380 1.275 ;
      RECT 2.210 1.525 2.380 1.695 ;
      RECT 2.210 1.525 2.385 1.695 ;
      RECT 2.215 0.935 2.385 1.105 ;
      RECT 2.215 0.935 2.500 1.105 ;
      RECT 2.215 1.525 2.385 1.695 ;
      RECT 2.215 1.525 2.500 1.695 ;
      RECT 2.330 0.935 2.500 1.105 ;
      RECT 2.330 0.935 2.505 1.105 ;
      RECT 2.330 1.525 2.500 1.695 ;
      RECT 2.335 0.855 2.505 1.185 ;
      RECT 2.675 0.265 2.845 0.595 ;
      RECT 2.675 0.265 2.845 0.935 ;
      RECT 2.675 0.765 2.845 0.935 ;
      RECT 2.675 0.765 2.845 1.105 ;
      RECT 2.675 0.935 2.845 1.105 ;
      RECT 2.675 0.935 2.845 1.275 ;
      RECT 2.675 1.105 2.845 1.275 ;
      RECT 2.675 1.105 2.845 1.775 ;
      RECT 2.675 1.445 2.845 1.775 ;
      RECT 3.355 0.265 3.525 0.595 ;
      RECT 3.355 0.345 3.535 0.515 ;
      RECT 3.355 0.765 3.525 0.935 ;
      RECT 3.355 0.765 3.525 1.105 ;
      RECT 3.355 0.765 3.535 0.935 ;
      RECT 3.355 0.935 3.525 1.105 ;
      RECT 3.355 0.935 3.525 1.275 ;
      RECT 3.355 1.105 3.525 1.275 ;
      RECT 3.355 1.105 3.525 1.695 ;
      RECT 3.355 1.525 3.525 1.695 ;
      RECT 3.365 0.345 3.535 0.515 ;
      RECT 3.365 0.345 3.535 0.935 ;
      RECT 3.365 0.765 3.535 0.935 ;
      RECT 3.710 0.765 3.880 0.935 ;
      RECT 3.710 0.765 3.995 0.935 ;
      RECT 3.825 0.345 3.995 0.515 ;
      RECT 3.825 0.345 3.995 0.935 ;
      RECT 3.825 0.345 4.045 0.515 ;
      RECT 3.825 0.765 3.995 0.935 ;
      RECT 3.825 0.765 4.045 0.935 ;
      RECT 3.875 0.265 4.045 0.595 ;
      RECT 3.875 0.765 4.045 0.935 ;
      RECT 3.875 0.765 4.045 1.105 ;
      RECT 3.875 0.935 4.045 1.105 ;
      RECT 3.875 0.935 4.045 1.275 ;
      RECT 3.875 1.105 4.045 1.275 ;
      RECT 3.875 1.105 4.045 1.775 ;
      RECT 3.875 1.445 4.045 1.775 ;
      RECT 4.695 0.765 4.865 0.935 ;
      RECT 4.695 0.765 4.865 1.185 ;
      RECT 4.695 0.765 4.915 0.935 ;
      RECT 4.695 0.855 4.865 1.185 ;
      RECT 4.745 0.765 4.915 0.935 ;
    LAYER met1 ;
      RECT 0.085 1.075 0.375 1.305 ;
      RECT 0.160 1.120 0.300 1.260 ;
      RECT 0.160 1.120 0.415 1.260 ;
      RECT 0.275 1.120 0.415 1.260 ;
      RECT 0.275 1.120 0.470 1.260 ;
      RECT 0.330 1.120 0.470 1.260 ;
      RECT 0.330 1.120 0.530 1.260 ;
      RECT 0.390 1.120 0.530 1.260 ;
      RECT 0.390 1.120 0.645 1.260 ;
      RECT 0.505 1.120 0.645 1.260 ;
      RECT 0.505 1.120 0.685 1.260 ;
      RECT 0.545 1.120 0.685 1.260 ;
      RECT 0.545 1.120 0.760 1.260 ;
      RECT 0.595 1.495 0.885 1.725 ;
      RECT 0.620 1.120 0.760 1.260 ;
      RECT 0.620 1.120 0.810 1.260 ;
      RECT 0.670 1.120 0.810 1.260 ;
      RECT 0.670 1.120 0.875 1.260 ;
      RECT 0.670 1.540 0.810 1.680 ;
      RECT 0.670 1.540 0.875 1.680 ;
      RECT 0.735 1.120 0.875 1.260 ;
      RECT 0.735 1.120 0.990 1.260 ;
      RECT 0.735 1.540 0.875 1.680 ;
      RECT 0.735 1.540 0.990 1.680 ;
      RECT 0.850 1.120 0.990 1.260 ;
      RECT 0.850 1.120 1.105 1.260 ;
      RECT 0.850 1.540 0.990 1.680 ;
      RECT 0.850 1.540 1.105 1.680 ;
      RECT 0.965 1.120 1.105 1.260 ;
      RECT 0.965 1.120 1.200 1.260 ;
      RECT 0.965 1.540 1.105 1.680 ;
      RECT 0.965 1.540 1.200 1.680 ;
      RECT 1.060 1.120 1.200 1.260 ;
      RECT 1.060 1.120 1.220 1.260 ;
      RECT 1.060 1.540 1.200 1.680 ;
      RECT 1.060 1.540 1.220 1.680 ;
      RECT 1.080 1.120 1.220 1.260 ;
      RECT 1.080 1.120 1.290 1.260 ;
      RECT 1.080 1.540 1.220 1.680 ;
      RECT 1.080 1.540 1.290 1.680 ;
      RECT 1.150 1.120 1.290 1.260 ;
      RECT 1.150 1.120 1.335 1.260 ;
      RECT 1.150 1.540 1.290 1.680 ;
      RECT 1.150 1.540 1.335 1.680 ;
      RECT 1.195 1.120 1.335 1.260 ;
      RECT 1.195 1.120 1.415 1.260 ;
      RECT 1.195 1.540 1.335 1.680 ;
      RECT 1.195 1.540 1.415 1.680 ;
      RECT 1.235 0.735 1.525 0.965 ;
      RECT 1.275 1.120 1.415 1.260 ;
      RECT 1.275 1.120 1.450 1.260 ;
      RECT 1.275 1.540 1.415 1.680 ;
      RECT 1.275 1.540 1.450 1.680 ;
      RECT 1.310 0.440 1.450 0.580 ;
      RECT 1.310 0.440 1.450 0.920 ;
      RECT 1.310 0.440 1.565 0.580 ;
      RECT 1.310 0.780 1.450 0.920 ;
      RECT 1.310 1.120 1.450 1.260 ;
      RECT 1.310 1.120 1.565 1.260 ;
      RECT 1.310 1.540 1.450 1.680 ;
      RECT 1.310 1.540 1.565 1.680 ;
      RECT 1.350 1.495 1.640 1.725 ;
      RECT 1.425 0.440 1.565 0.580 ;
      RECT 1.425 0.440 1.630 0.580 ;
      RECT 1.425 1.120 1.565 1.260 ;
      RECT 1.425 1.120 1.630 1.260 ;
      RECT 1.425 1.540 1.565 1.680 ;
      RECT 1.490 0.440 1.630 0.580 ;
      RECT 1.490 0.440 1.680 0.580 ;
      RECT 1.490 1.120 1.630 1.260 ;
      RECT 1.490 1.120 1.680 1.260 ;
      RECT 1.540 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.795 0.580 ;
      RECT 1.540 1.120 1.680 1.260 ;
      RECT 1.540 1.120 1.795 1.260 ;
      RECT 1.655 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.910 0.580 ;
      RECT 1.655 1.120 1.795 1.260 ;
      RECT 1.655 1.120 1.910 1.260 ;
      RECT 1.770 0.440 1.910 0.580 ;
      RECT 1.770 0.440 2.025 0.580 ;
      RECT 1.770 1.120 1.910 1.260 ;
      RECT 1.770 1.120 2.025 1.260 ;
      RECT 1.885 0.440 2.025 0.580 ;
      RECT 1.885 0.440 2.140 0.580 ;
      RECT 1.885 1.120 2.025 1.260 ;
      RECT 1.885 1.120 2.140 1.260 ;
      RECT 1.935 0.395 2.225 0.625 ;
      RECT 2.000 0.440 2.140 0.580 ;
      RECT 2.000 0.440 2.150 0.580 ;
      RECT 2.000 1.120 2.140 1.260 ;
      RECT 2.000 1.120 2.150 1.260 ;
      RECT 2.010 0.440 2.150 0.580 ;
      RECT 2.010 0.440 2.255 0.580 ;
      RECT 2.010 1.120 2.150 1.260 ;
      RECT 2.010 1.120 2.255 1.260 ;
      RECT 2.040 1.075 2.330 1.305 ;
      RECT 2.115 0.440 2.255 0.580 ;
      RECT 2.115 0.440 2.365 0.580 ;
      RECT 2.115 1.120 2.255 1.260 ;
      RECT 2.225 0.440 2.365 0.580 ;
      RECT 2.225 0.440 2.370 0.580 ;
      RECT 2.230 0.440 2.370 0.580 ;
      RECT 2.230 0.440 2.485 0.580 ;
      RECT 2.270 1.495 2.560 1.725 ;
      RECT 2.345 0.440 2.485 0.580 ;
      RECT 2.345 0.440 2.490 0.580 ;
      RECT 2.345 1.540 2.485 1.680 ;
      RECT 2.345 1.540 2.490 1.680 ;
      RECT 2.350 0.440 2.490 0.580 ;
      RECT 2.350 0.440 2.600 0.580 ;
      RECT 2.350 1.540 2.490 1.680 ;
      RECT 2.350 1.540 2.600 1.680 ;
      RECT 2.460 0.440 2.600 0.580 ;
      RECT 2.460 0.440 2.715 0.580 ;
      RECT 2.460 1.540 2.600 1.680 ;
      RECT 2.460 1.540 2.715 1.680 ;
      RECT 2.575 0.440 2.715 0.580 ;
      RECT 2.575 0.440 2.830 0.580 ;
      RECT 2.575 1.540 2.715 1.680 ;
      RECT 2.575 1.540 2.830 1.680 ;
      RECT 2.615 1.075 2.905 1.305 ;
      RECT 2.690 0.440 2.830 0.580 ;
      RECT 2.690 0.440 2.945 0.580 ;
      RECT 2.690 1.120 2.830 1.260 ;
      RECT 2.690 1.120 2.945 1.260 ;
      RECT 2.690 1.540 2.830 1.680 ;
      RECT 2.690 1.540 2.945 1.680 ;
      RECT 2.805 0.440 2.945 0.580 ;
      RECT 2.805 0.440 3.060 0.580 ;
      RECT 2.805 1.120 2.945 1.260 ;
      RECT 2.805 1.120 3.060 1.260 ;
      RECT 2.805 1.540 2.945 1.680 ;
      RECT 2.805 1.540 3.060 1.680 ;
      RECT 2.920 0.440 3.060 0.580 ;
      RECT 2.920 0.440 3.170 0.580 ;
      RECT 2.920 1.120 3.060 1.260 ;
      RECT 2.920 1.120 3.170 1.260 ;
      RECT 2.920 1.540 3.060 1.680 ;
      RECT 2.920 1.540 3.170 1.680 ;
      RECT 3.030 0.440 3.170 0.580 ;
      RECT 3.030 0.440 3.175 0.580 ;
      RECT 3.030 1.120 3.170 1.260 ;
      RECT 3.030 1.120 3.175 1.260 ;
      RECT 3.030 1.540 3.170 1.680 ;
      RECT 3.030 1.540 3.175 1.680 ;
      RECT 3.035 0.440 3.175 0.580 ;
      RECT 3.035 0.440 3.290 0.580 ;
      RECT 3.035 1.120 3.175 1.260 ;
      RECT 3.035 1.120 3.290 1.260 ;
      RECT 3.035 1.540 3.175 1.680 ;
      RECT 3.035 1.540 3.290 1.680 ;
      RECT 3.150 0.440 3.290 0.580 ;
      RECT 3.150 0.440 3.295 0.580 ;
      RECT 3.150 1.120 3.290 1.260 ;
      RECT 3.150 1.120 3.295 1.260 ;
      RECT 3.150 1.540 3.290 1.680 ;
      RECT 3.150 1.540 3.295 1.680 ;
      RECT 3.155 0.440 3.295 0.580 ;
      RECT 3.155 0.440 3.405 0.580 ;
      RECT 3.155 1.120 3.295 1.260 ;
      RECT 3.155 1.120 3.405 1.260 ;
      RECT 3.155 1.540 3.295 1.680 ;
      RECT 3.155 1.540 3.405 1.680 ;
      RECT 3.265 0.440 3.405 0.580 ;
      RECT 3.265 0.440 3.510 0.580 ;
      RECT 3.265 1.120 3.405 1.260 ;
      RECT 3.265 1.120 3.510 1.260 ;
      RECT 3.265 1.540 3.405 1.680 ;
      RECT 3.265 1.540 3.510 1.680 ;
      RECT 3.295 1.495 3.585 1.725 ;
      RECT 3.370 0.440 3.510 0.580 ;
      RECT 3.370 0.440 3.520 0.580 ;
      RECT 3.370 1.120 3.510 1.260 ;
      RECT 3.370 1.120 3.520 1.260 ;
      RECT 3.370 1.540 3.510 1.680 ;
      RECT 3.380 0.440 3.520 0.580 ;
      RECT 3.380 0.440 3.635 0.580 ;
      RECT 3.380 1.120 3.520 1.260 ;
      RECT 3.380 1.120 3.635 1.260 ;
      RECT 3.495 0.440 3.635 0.580 ;
      RECT 3.495 0.440 3.750 0.580 ;
      RECT 3.495 1.120 3.635 1.260 ;
      RECT 3.495 1.120 3.750 1.260 ;
      RECT 3.610 0.440 3.750 0.580 ;
      RECT 3.610 0.440 3.865 0.580 ;
      RECT 3.610 1.120 3.750 1.260 ;
      RECT 3.610 1.120 3.865 1.260 ;
      RECT 3.650 0.735 3.940 0.965 ;
      RECT 3.725 0.440 3.865 0.580 ;
      RECT 3.725 0.440 3.865 0.920 ;
      RECT 3.725 0.780 3.865 0.920 ;
      RECT 3.725 1.120 3.865 1.260 ;
      RECT 3.725 1.120 3.980 1.260 ;
      RECT 3.840 1.120 3.980 1.260 ;
      RECT 3.840 1.120 4.030 1.260 ;
      RECT 3.890 1.120 4.030 1.260 ;
      RECT 3.890 1.120 4.095 1.260 ;
      RECT 3.955 1.120 4.095 1.260 ;
      RECT 3.955 1.120 4.210 1.260 ;
      RECT 4.070 1.120 4.210 1.260 ;
      RECT 4.070 1.120 4.245 1.260 ;
      RECT 4.105 1.120 4.245 1.260 ;
      RECT 4.105 1.120 4.325 1.260 ;
      RECT 4.185 1.120 4.325 1.260 ;
      RECT 4.185 1.120 4.370 1.260 ;
      RECT 4.230 1.120 4.370 1.260 ;
      RECT 4.230 1.120 4.440 1.260 ;
      RECT 4.300 1.120 4.440 1.260 ;
      RECT 4.300 1.120 4.555 1.260 ;
      RECT 4.415 1.120 4.555 1.260 ;
      RECT 4.415 1.120 4.670 1.260 ;
      RECT 4.530 1.120 4.670 1.260 ;
      RECT 4.530 1.120 4.760 1.260 ;
      RECT 4.620 1.120 4.760 1.260 ;
      RECT 4.620 1.120 4.785 1.260 ;
      RECT 4.645 1.120 4.785 1.260 ;
      RECT 4.645 1.120 4.850 1.260 ;
      RECT 4.685 0.735 4.975 0.965 ;
      RECT 4.710 1.120 4.850 1.260 ;
      RECT 4.710 1.120 4.900 1.260 ;
      RECT 4.760 0.780 4.900 0.920 ;
      RECT 4.760 0.780 4.900 1.260 ;
      RECT 4.760 1.120 4.900 1.260 ;
  END
END skcell7t_xor2_tg

END LIBRARY
