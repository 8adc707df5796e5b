# ----------------------------------------------------------------------------
# skcell7t_latn.lef  Abstract written by skcellsynth from the drawn cell
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skcell7t_latn
  CLASS CORE ;
  FOREIGN skcell7t_latn ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.030 0.765 1.200 0.935 ;
        RECT 1.030 0.765 1.200 1.185 ;
        RECT 1.030 0.765 1.235 0.935 ;
        RECT 1.030 0.855 1.200 1.185 ;
        RECT 1.065 0.765 1.235 0.935 ;
    END
  END D
  PIN GATE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.550 0.855 0.720 1.185 ;
        RECT 0.550 0.935 0.775 1.105 ;
        RECT 0.605 0.935 0.775 1.105 ;
        RECT 0.605 0.935 0.810 1.105 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 1.105 0.810 1.275 ;
        RECT 0.640 0.935 0.810 1.105 ;
        RECT 0.640 0.935 0.810 1.275 ;
        RECT 0.640 1.105 0.810 1.275 ;
        RECT 2.910 0.765 3.080 0.935 ;
        RECT 2.910 0.765 3.080 1.185 ;
        RECT 2.910 0.855 3.080 1.185 ;
      LAYER met1 ;
        RECT 0.580 1.075 0.870 1.305 ;
        RECT 0.655 1.120 0.795 1.260 ;
        RECT 0.655 1.120 0.875 1.260 ;
        RECT 0.735 1.120 0.875 1.260 ;
        RECT 0.735 1.120 0.990 1.260 ;
        RECT 0.850 1.120 0.990 1.260 ;
        RECT 0.850 1.120 1.105 1.260 ;
        RECT 0.965 1.120 1.105 1.260 ;
        RECT 0.965 1.120 1.185 1.260 ;
        RECT 1.045 1.120 1.185 1.260 ;
        RECT 1.045 1.120 1.220 1.260 ;
        RECT 1.080 1.120 1.220 1.260 ;
        RECT 1.080 1.120 1.310 1.260 ;
        RECT 1.170 1.120 1.310 1.260 ;
        RECT 1.170 1.120 1.335 1.260 ;
        RECT 1.195 1.120 1.335 1.260 ;
        RECT 1.195 1.120 1.450 1.260 ;
        RECT 1.310 1.120 1.450 1.260 ;
        RECT 1.310 1.120 1.525 1.260 ;
        RECT 1.385 1.120 1.525 1.260 ;
        RECT 1.385 1.120 1.565 1.260 ;
        RECT 1.425 1.120 1.565 1.260 ;
        RECT 1.425 1.120 1.680 1.260 ;
        RECT 1.540 1.120 1.680 1.260 ;
        RECT 1.540 1.120 1.795 1.260 ;
        RECT 1.655 1.120 1.795 1.260 ;
        RECT 1.655 1.120 1.910 1.260 ;
        RECT 1.770 1.120 1.910 1.260 ;
        RECT 1.770 1.120 2.025 1.260 ;
        RECT 1.885 1.120 2.025 1.260 ;
        RECT 1.885 1.120 2.045 1.260 ;
        RECT 1.905 1.120 2.045 1.260 ;
        RECT 1.905 1.120 2.140 1.260 ;
        RECT 2.000 1.120 2.140 1.260 ;
        RECT 2.000 1.120 2.255 1.260 ;
        RECT 2.115 1.120 2.255 1.260 ;
        RECT 2.115 1.120 2.260 1.260 ;
        RECT 2.120 1.120 2.260 1.260 ;
        RECT 2.120 1.120 2.370 1.260 ;
        RECT 2.230 1.120 2.370 1.260 ;
        RECT 2.230 1.120 2.385 1.260 ;
        RECT 2.245 0.780 2.385 0.920 ;
        RECT 2.245 0.780 2.385 1.260 ;
        RECT 2.245 0.780 2.475 0.920 ;
        RECT 2.245 1.120 2.385 1.260 ;
        RECT 2.335 0.780 2.475 0.920 ;
        RECT 2.335 0.780 2.485 0.920 ;
        RECT 2.345 0.780 2.485 0.920 ;
        RECT 2.345 0.780 2.600 0.920 ;
        RECT 2.460 0.780 2.600 0.920 ;
        RECT 2.460 0.780 2.715 0.920 ;
        RECT 2.575 0.780 2.715 0.920 ;
        RECT 2.575 0.780 2.725 0.920 ;
        RECT 2.585 0.780 2.725 0.920 ;
        RECT 2.585 0.780 2.830 0.920 ;
        RECT 2.690 0.780 2.830 0.920 ;
        RECT 2.690 0.780 2.940 0.920 ;
        RECT 2.800 0.780 2.940 0.920 ;
        RECT 2.800 0.780 2.945 0.920 ;
        RECT 2.805 0.780 2.945 0.920 ;
        RECT 2.805 0.780 3.060 0.920 ;
        RECT 2.850 0.735 3.140 0.965 ;
        RECT 2.920 0.780 3.060 0.920 ;
        RECT 2.920 0.780 3.065 0.920 ;
        RECT 2.925 0.780 3.065 0.920 ;
    END
  END GATE_N
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.870 1.445 2.040 1.695 ;
        RECT 1.870 1.525 2.040 1.695 ;
        RECT 1.870 1.525 2.060 1.695 ;
        RECT 1.890 1.445 2.060 1.775 ;
        RECT 3.250 0.265 3.420 0.595 ;
        RECT 3.250 0.345 3.535 0.515 ;
        RECT 3.365 0.345 3.535 0.515 ;
        RECT 3.365 0.345 3.535 0.595 ;
        RECT 3.365 0.345 3.650 0.515 ;
        RECT 3.365 0.425 3.535 0.595 ;
        RECT 3.365 1.525 3.535 1.695 ;
        RECT 3.365 1.525 3.535 2.115 ;
        RECT 3.365 1.525 3.650 1.695 ;
        RECT 3.365 1.785 3.535 2.115 ;
        RECT 3.365 1.945 3.535 2.115 ;
        RECT 3.480 0.345 3.650 0.515 ;
        RECT 3.480 0.345 3.690 0.515 ;
        RECT 3.480 1.525 3.650 1.695 ;
        RECT 3.480 1.525 3.690 1.695 ;
        RECT 3.520 0.345 3.690 0.515 ;
        RECT 3.520 0.345 3.690 0.935 ;
        RECT 3.520 0.765 3.690 0.935 ;
        RECT 3.520 0.765 3.690 1.105 ;
        RECT 3.520 0.935 3.690 1.105 ;
        RECT 3.520 0.935 3.690 1.275 ;
        RECT 3.520 1.105 3.690 1.275 ;
        RECT 3.520 1.105 3.690 1.775 ;
        RECT 3.520 1.445 3.690 1.775 ;
      LAYER met1 ;
        RECT 1.810 1.415 2.100 1.645 ;
        RECT 1.885 1.460 2.025 1.600 ;
        RECT 1.885 1.460 2.025 1.940 ;
        RECT 1.885 1.800 2.025 1.940 ;
        RECT 1.885 1.800 2.045 1.940 ;
        RECT 1.905 1.800 2.045 1.940 ;
        RECT 1.905 1.800 2.140 1.940 ;
        RECT 2.000 1.800 2.140 1.940 ;
        RECT 2.000 1.800 2.255 1.940 ;
        RECT 2.115 1.800 2.255 1.940 ;
        RECT 2.115 1.800 2.260 1.940 ;
        RECT 2.120 1.800 2.260 1.940 ;
        RECT 2.120 1.800 2.370 1.940 ;
        RECT 2.230 1.800 2.370 1.940 ;
        RECT 2.230 1.800 2.385 1.940 ;
        RECT 2.245 1.800 2.385 1.940 ;
        RECT 2.245 1.800 2.475 1.940 ;
        RECT 2.335 1.800 2.475 1.940 ;
        RECT 2.335 1.800 2.485 1.940 ;
        RECT 2.345 1.800 2.485 1.940 ;
        RECT 2.345 1.800 2.600 1.940 ;
        RECT 2.460 1.800 2.600 1.940 ;
        RECT 2.460 1.800 2.715 1.940 ;
        RECT 2.575 1.800 2.715 1.940 ;
        RECT 2.575 1.800 2.725 1.940 ;
        RECT 2.585 1.800 2.725 1.940 ;
        RECT 2.585 1.800 2.830 1.940 ;
        RECT 2.690 1.800 2.830 1.940 ;
        RECT 2.690 1.800 2.940 1.940 ;
        RECT 2.800 1.800 2.940 1.940 ;
        RECT 2.800 1.800 2.945 1.940 ;
        RECT 2.805 1.800 2.945 1.940 ;
        RECT 2.805 1.800 3.060 1.940 ;
        RECT 2.920 1.800 3.060 1.940 ;
        RECT 2.920 1.800 3.065 1.940 ;
        RECT 2.925 1.800 3.065 1.940 ;
        RECT 2.925 1.800 3.155 1.940 ;
        RECT 3.015 1.800 3.155 1.940 ;
        RECT 3.015 1.800 3.175 1.940 ;
        RECT 3.035 1.800 3.175 1.940 ;
        RECT 3.035 1.800 3.290 1.940 ;
        RECT 3.150 1.800 3.290 1.940 ;
        RECT 3.150 1.800 3.405 1.940 ;
        RECT 3.265 1.800 3.405 1.940 ;
        RECT 3.265 1.800 3.520 1.940 ;
        RECT 3.305 1.755 3.595 1.985 ;
        RECT 3.380 1.800 3.520 1.940 ;
    END
  END Q_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.640 -0.085 0.810 0.085 ;
        RECT 0.640 -0.085 0.810 0.595 ;
        RECT 0.640 0.265 0.810 0.595 ;
        RECT 3.950 -0.085 4.120 0.595 ;
        RECT 3.950 0.265 4.120 0.595 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.120 5.060 0.120 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.120 5.250 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 5.060 2.620 ;
      LAYER li1 ;
        RECT 0.000 2.295 5.060 2.465 ;
        RECT 0.640 1.445 0.810 2.115 ;
        RECT 0.640 1.945 0.810 2.115 ;
        RECT 0.640 1.945 0.810 2.465 ;
        RECT 0.640 2.295 0.810 2.465 ;
        RECT 3.950 1.445 4.120 2.115 ;
        RECT 3.950 1.945 4.120 2.115 ;
        RECT 3.950 1.945 4.120 2.465 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.210 0.265 0.380 0.595 ;
      RECT 0.210 0.265 0.380 0.935 ;
      RECT 0.210 0.765 0.380 0.935 ;
      RECT 0.210 0.765 0.380 1.105 ;
      RECT 0.210 0.935 0.380 1.105 ;
      RECT 0.210 0.935 0.380 1.275 ;
      RECT 0.210 1.105 0.380 1.275 ;
      RECT 0.210 1.105 0.380 1.775 ;
      RECT 0.210 1.445 0.380 1.775 ;
      RECT 1.370 0.265 1.540 0.595 ;
      RECT 1.370 0.345 1.580 0.515 ;
      RECT 1.370 1.105 1.540 1.275 ;
      RECT 1.370 1.105 1.540 1.775 ;
      RECT 1.370 1.105 1.580 1.275 ;
      RECT 1.370 1.445 1.540 1.775 ;
      RECT 1.370 1.525 1.580 1.695 ;
      RECT 1.410 0.345 1.580 0.515 ;
      RECT 1.410 0.345 1.580 0.935 ;
      RECT 1.410 0.765 1.580 0.935 ;
      RECT 1.410 0.765 1.580 1.105 ;
      RECT 1.410 0.935 1.580 1.105 ;
      RECT 1.410 0.935 1.580 1.275 ;
      RECT 1.410 1.105 1.580 1.275 ;
      RECT 1.410 1.525 1.580 1.695 ;
      RECT 1.410 1.525 1.695 1.695 ;
      RECT 1.525 1.525 1.695 1.695 ;
      RECT 1.525 1.525 1.695 2.115 ;
      RECT 1.525 1.945 1.695 2.115 ;
      RECT 1.525 1.945 1.810 2.115 ;
      RECT 1.640 1.945 1.810 2.115 ;
      RECT 1.640 1.945 1.925 2.115 ;
      RECT 1.755 0.345 1.925 0.515 ;
      RECT 1.755 0.345 1.925 0.595 ;
      RECT 1.755 0.345 2.040 0.515 ;
      RECT 1.755 1.945 1.925 2.115 ;
      RECT 1.755 1.945 2.040 2.115 ;
      RECT 1.870 0.345 2.040 0.515 ;
      RECT 1.870 0.345 2.060 0.515 ;
      RECT 1.870 1.945 2.040 2.115 ;
      RECT 1.870 1.945 2.060 2.115 ;
      RECT 1.890 0.345 2.060 0.515 ;
      RECT 1.890 0.345 2.155 0.515 ;
      RECT 1.890 1.945 2.060 2.115 ;
      RECT 1.890 1.945 2.155 2.115 ;
      RECT 1.985 0.345 2.155 0.515 ;
      RECT 1.985 0.345 2.270 0.515 ;
      RECT 1.985 1.945 2.155 2.115 ;
      RECT 1.985 1.945 2.270 2.115 ;
      RECT 2.100 0.345 2.270 0.515 ;
      RECT 2.100 0.345 2.275 0.515 ;
      RECT 2.100 1.945 2.270 2.115 ;
      RECT 2.100 1.945 2.275 2.115 ;
      RECT 2.105 0.345 2.275 0.515 ;
      RECT 2.105 0.345 2.385 0.515 ;
      RECT 2.105 1.945 2.275 2.115 ;
      RECT 2.105 1.945 2.385 2.115 ;
      RECT 2.215 0.345 2.385 0.515 ;
      RECT 2.215 0.345 2.400 0.515 ;
      RECT 2.215 1.945 2.385 2.115 ;
      RECT 2.215 1.945 2.400 2.115 ;
      RECT 2.230 0.345 2.400 0.515 ;
      RECT 2.230 0.345 2.400 0.935 ;
      RECT 2.230 0.765 2.400 0.935 ;
      RECT 2.230 0.765 2.400 1.185 ;
      RECT 2.230 0.855 2.400 1.185 ;
      RECT 2.230 1.945 2.400 2.115 ;
      RECT 2.230 1.945 2.490 2.115 ;
      RECT 2.320 1.445 2.490 1.775 ;
      RECT 2.320 1.525 2.500 1.695 ;
      RECT 2.320 1.945 2.490 2.115 ;
      RECT 2.320 1.945 2.500 2.115 ;
      RECT 2.330 1.525 2.500 1.695 ;
      RECT 2.330 1.525 2.615 1.695 ;
      RECT 2.330 1.945 2.500 2.115 ;
      RECT 2.330 1.945 2.615 2.115 ;
      RECT 2.445 1.525 2.615 1.695 ;
      RECT 2.445 1.525 2.730 1.695 ;
      RECT 2.445 1.945 2.615 2.115 ;
      RECT 2.445 1.945 2.730 2.115 ;
      RECT 2.490 1.445 2.570 1.525 ;
      RECT 2.560 1.525 2.730 1.695 ;
      RECT 2.560 1.525 2.740 1.695 ;
      RECT 2.560 1.945 2.730 2.115 ;
      RECT 2.560 1.945 2.740 2.115 ;
      RECT 2.570 0.265 2.740 0.595 ;
      RECT 2.570 0.265 2.740 0.935 ;
      RECT 2.570 0.765 2.740 0.935 ;
      RECT 2.570 0.765 2.740 1.105 ;
      RECT 2.570 0.935 2.740 1.105 ;
      RECT 2.570 0.935 2.740 1.275 ;
      RECT 2.570 1.105 2.740 1.275 ;
      RECT 2.570 1.105 2.740 1.695 ;
      RECT 2.570 1.445 2.740 1.695 ;
      RECT 2.570 1.525 2.740 1.695 ;
      RECT 2.570 1.945 2.740 2.115 ;
      RECT 2.570 1.945 2.845 2.115 ;
      RECT 2.675 1.945 2.845 2.115 ;
      RECT 2.675 1.945 2.955 2.115 ;
      RECT 2.785 1.945 2.955 2.115 ;
      RECT 2.785 1.945 2.960 2.115 ;
      RECT 2.790 1.945 2.960 2.115 ;
      RECT 2.790 1.945 3.075 2.115 ;
      RECT 2.905 1.945 3.075 2.115 ;
      RECT 2.905 1.945 3.080 2.115 ;
      RECT 2.910 1.945 3.080 2.115 ;
      RECT 2.910 1.945 3.170 2.115 ;
      RECT 3.000 1.445 3.170 1.775 ;
      RECT 3.000 1.445 3.170 2.115 ;
      RECT 3.000 1.945 3.170 2.115 ;
      RECT 3.860 0.765 4.030 0.935 ;
      RECT 3.860 0.765 4.030 1.185 ;
      RECT 3.860 0.855 4.030 1.185 ;
      RECT 4.285 1.105 4.455 1.275 ;
      RECT 4.285 1.105 4.510 1.275 ;
      RECT 4.340 0.855 4.510 1.185 ;
      RECT 4.340 0.855 4.510 1.275 ;
      RECT 4.340 1.105 4.510 1.275 ;
      RECT 4.680 0.265 4.850 0.595 ;
      RECT 4.680 0.265 4.850 0.935 ;
      RECT 4.680 0.765 4.850 0.935 ;
      RECT 4.680 0.765 4.850 1.105 ;
      RECT 4.680 0.935 4.850 1.105 ;
      RECT 4.680 0.935 4.850 1.275 ;
      RECT 4.680 1.105 4.850 1.275 ;
      RECT 4.680 1.105 4.850 1.775 ;
      RECT 4.680 1.445 4.850 1.775 ;
    LAYER met1 ;
      RECT 0.150 0.395 0.440 0.625 ;
      RECT 0.225 0.440 0.365 0.580 ;
      RECT 0.225 0.440 0.415 0.580 ;
      RECT 0.275 0.440 0.415 0.580 ;
      RECT 0.275 0.440 0.530 0.580 ;
      RECT 0.390 0.440 0.530 0.580 ;
      RECT 0.390 0.440 0.580 0.580 ;
      RECT 0.440 0.440 0.580 0.580 ;
      RECT 0.440 0.440 0.645 0.580 ;
      RECT 0.505 0.440 0.645 0.580 ;
      RECT 0.505 0.440 0.705 0.580 ;
      RECT 0.565 0.440 0.705 0.580 ;
      RECT 0.565 0.440 0.760 0.580 ;
      RECT 0.620 0.440 0.760 0.580 ;
      RECT 0.620 0.440 0.795 0.580 ;
      RECT 0.655 0.440 0.795 0.580 ;
      RECT 0.655 0.440 0.875 0.580 ;
      RECT 0.735 0.440 0.875 0.580 ;
      RECT 0.735 0.440 0.990 0.580 ;
      RECT 0.850 0.440 0.990 0.580 ;
      RECT 0.850 0.440 1.105 0.580 ;
      RECT 0.965 0.440 1.105 0.580 ;
      RECT 0.965 0.440 1.185 0.580 ;
      RECT 1.045 0.440 1.185 0.580 ;
      RECT 1.045 0.440 1.220 0.580 ;
      RECT 1.080 0.440 1.220 0.580 ;
      RECT 1.080 0.440 1.310 0.580 ;
      RECT 1.170 0.440 1.310 0.580 ;
      RECT 1.170 0.440 1.335 0.580 ;
      RECT 1.195 0.440 1.335 0.580 ;
      RECT 1.195 0.440 1.450 0.580 ;
      RECT 1.310 0.440 1.450 0.580 ;
      RECT 1.310 0.440 1.525 0.580 ;
      RECT 1.385 0.440 1.525 0.580 ;
      RECT 1.385 0.440 1.565 0.580 ;
      RECT 1.425 0.440 1.565 0.580 ;
      RECT 1.425 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.910 0.580 ;
      RECT 1.695 0.395 1.985 0.625 ;
      RECT 1.770 0.440 1.910 0.580 ;
      RECT 2.510 1.415 2.800 1.645 ;
      RECT 2.585 1.460 2.725 1.600 ;
      RECT 2.585 1.460 2.830 1.600 ;
      RECT 2.690 1.460 2.830 1.600 ;
      RECT 2.690 1.460 2.940 1.600 ;
      RECT 2.800 1.120 2.940 1.260 ;
      RECT 2.800 1.120 2.940 1.600 ;
      RECT 2.800 1.120 2.945 1.260 ;
      RECT 2.800 1.460 2.940 1.600 ;
      RECT 2.805 1.120 2.945 1.260 ;
      RECT 2.805 1.120 3.060 1.260 ;
      RECT 2.920 1.120 3.060 1.260 ;
      RECT 2.920 1.120 3.065 1.260 ;
      RECT 2.925 1.120 3.065 1.260 ;
      RECT 2.925 1.120 3.155 1.260 ;
      RECT 3.015 1.120 3.155 1.260 ;
      RECT 3.015 1.120 3.175 1.260 ;
      RECT 3.035 1.120 3.175 1.260 ;
      RECT 3.035 1.120 3.290 1.260 ;
      RECT 3.150 1.120 3.290 1.260 ;
      RECT 3.150 1.120 3.405 1.260 ;
      RECT 3.265 1.120 3.405 1.260 ;
      RECT 3.265 1.120 3.520 1.260 ;
      RECT 3.380 1.120 3.520 1.260 ;
      RECT 3.380 1.120 3.635 1.260 ;
      RECT 3.495 1.120 3.635 1.260 ;
      RECT 3.495 1.120 3.675 1.260 ;
      RECT 3.535 1.120 3.675 1.260 ;
      RECT 3.535 1.120 3.750 1.260 ;
      RECT 3.610 1.120 3.750 1.260 ;
      RECT 3.610 1.120 3.865 1.260 ;
      RECT 3.725 1.120 3.865 1.260 ;
      RECT 3.725 1.120 3.890 1.260 ;
      RECT 3.750 1.120 3.890 1.260 ;
      RECT 3.750 1.120 3.980 1.260 ;
      RECT 3.800 0.735 4.090 0.965 ;
      RECT 3.840 1.120 3.980 1.260 ;
      RECT 3.840 1.120 4.015 1.260 ;
      RECT 3.875 0.780 4.015 0.920 ;
      RECT 3.875 0.780 4.095 0.920 ;
      RECT 3.875 1.120 4.015 1.260 ;
      RECT 3.875 1.120 4.095 1.260 ;
      RECT 3.955 0.780 4.095 0.920 ;
      RECT 3.955 0.780 4.105 0.920 ;
      RECT 3.955 1.120 4.095 1.260 ;
      RECT 3.955 1.120 4.105 1.260 ;
      RECT 3.965 0.780 4.105 0.920 ;
      RECT 3.965 0.780 4.210 0.920 ;
      RECT 3.965 1.120 4.105 1.260 ;
      RECT 3.965 1.120 4.210 1.260 ;
      RECT 4.070 0.780 4.210 0.920 ;
      RECT 4.070 0.780 4.325 0.920 ;
      RECT 4.070 1.120 4.210 1.260 ;
      RECT 4.070 1.120 4.325 1.260 ;
      RECT 4.185 0.780 4.325 0.920 ;
      RECT 4.185 0.780 4.440 0.920 ;
      RECT 4.185 1.120 4.325 1.260 ;
      RECT 4.185 1.120 4.440 1.260 ;
      RECT 4.225 1.075 4.515 1.305 ;
      RECT 4.300 0.780 4.440 0.920 ;
      RECT 4.300 0.780 4.495 0.920 ;
      RECT 4.300 1.120 4.440 1.260 ;
      RECT 4.355 0.780 4.495 0.920 ;
      RECT 4.355 0.780 4.555 0.920 ;
      RECT 4.415 0.780 4.555 0.920 ;
      RECT 4.415 0.780 4.620 0.920 ;
      RECT 4.480 0.780 4.620 0.920 ;
      RECT 4.480 0.780 4.670 0.920 ;
      RECT 4.530 0.780 4.670 0.920 ;
      RECT 4.530 0.780 4.785 0.920 ;
      RECT 4.620 0.735 4.910 0.965 ;
      RECT 4.645 0.780 4.785 0.920 ;
      RECT 4.645 0.780 4.835 0.920 ;
      RECT 4.695 0.780 4.835 0.920 ;
  END
END skcell7t_latn

END LIBRARY
