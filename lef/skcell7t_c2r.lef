# ----------------------------------------------------------------------------
# skcell7t_c2r.lef  Abstract written by skcellsynth from the drawn cell
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skcell7t_c2r
  CLASS CORE ;
  FOREIGN skcell7t_c2r ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 0.935 ;
        RECT 0.605 0.765 0.850 0.935 ;
        RECT 0.680 0.765 0.850 0.935 ;
        RECT 0.680 0.765 0.850 1.185 ;
        RECT 0.680 0.855 0.850 1.185 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 1.985 1.105 2.265 1.275 ;
        RECT 2.095 1.105 2.265 1.275 ;
        RECT 2.095 1.105 2.270 1.275 ;
        RECT 2.100 1.105 2.270 1.275 ;
        RECT 2.100 1.105 2.385 1.275 ;
        RECT 2.215 0.935 2.385 1.105 ;
        RECT 2.215 0.935 2.385 1.275 ;
        RECT 2.215 0.935 2.390 1.105 ;
        RECT 2.215 1.105 2.385 1.275 ;
        RECT 2.220 0.765 2.390 0.935 ;
        RECT 2.220 0.765 2.390 1.185 ;
        RECT 2.220 0.765 2.500 0.935 ;
        RECT 2.220 0.855 2.390 1.185 ;
        RECT 2.330 0.765 2.500 0.935 ;
        RECT 2.330 0.765 2.615 0.935 ;
        RECT 2.445 0.765 2.615 0.935 ;
        RECT 5.615 0.855 5.785 1.185 ;
        RECT 5.615 0.935 5.835 1.105 ;
        RECT 5.665 0.935 5.835 1.105 ;
        RECT 5.665 0.935 5.835 1.275 ;
        RECT 5.665 1.105 5.835 1.275 ;
    END
  END B
  PIN RESET
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.135 0.765 5.305 0.935 ;
        RECT 5.135 0.765 5.305 1.185 ;
        RECT 5.135 0.765 5.375 0.935 ;
        RECT 5.135 0.855 5.305 1.185 ;
        RECT 5.205 0.765 5.375 0.935 ;
    END
  END RESET
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
      LAYER li1 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 1.450 -0.085 1.620 0.085 ;
        RECT 1.450 -0.085 1.620 0.595 ;
        RECT 1.450 0.265 1.620 0.595 ;
        RECT 4.115 -0.085 4.285 0.595 ;
        RECT 4.115 0.265 4.285 0.595 ;
        RECT 5.225 -0.085 5.395 0.595 ;
        RECT 5.225 0.265 5.395 0.595 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.120 6.900 0.120 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.120 7.090 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 6.900 2.620 ;
      LAYER li1 ;
        RECT 0.000 2.295 6.900 2.465 ;
        RECT 2.560 1.445 2.730 1.775 ;
        RECT 2.560 1.445 2.730 2.115 ;
        RECT 2.560 1.945 2.730 2.115 ;
        RECT 2.560 1.945 2.730 2.465 ;
        RECT 2.560 2.295 2.730 2.465 ;
        RECT 5.320 1.525 5.490 1.695 ;
        RECT 5.320 1.525 5.490 2.115 ;
        RECT 5.320 1.525 5.510 1.695 ;
        RECT 5.320 1.945 5.490 2.115 ;
        RECT 5.320 1.945 5.490 2.465 ;
        RECT 5.340 1.445 5.510 2.115 ;
        RECT 6.355 1.525 6.525 1.695 ;
        RECT 6.355 1.525 6.525 2.115 ;
        RECT 6.355 1.525 6.555 1.695 ;
        RECT 6.355 1.945 6.525 2.115 ;
        RECT 6.355 1.945 6.525 2.465 ;
        RECT 6.385 1.445 6.555 2.115 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.105 3.075 1.275 ;
        RECT 2.905 1.105 3.180 1.275 ;
        RECT 3.010 0.855 3.180 1.185 ;
        RECT 3.010 0.855 3.180 1.275 ;
        RECT 3.010 1.105 3.180 1.275 ;
        RECT 3.010 1.105 3.180 1.695 ;
        RECT 3.010 1.525 3.180 1.695 ;
        RECT 3.010 1.525 3.180 2.115 ;
        RECT 3.010 1.945 3.180 2.115 ;
        RECT 3.010 1.945 3.190 2.115 ;
        RECT 3.020 1.945 3.190 2.115 ;
        RECT 3.020 1.945 3.305 2.115 ;
        RECT 3.135 1.945 3.305 2.115 ;
        RECT 3.135 1.945 3.420 2.115 ;
        RECT 3.250 1.945 3.420 2.115 ;
        RECT 3.250 1.945 3.520 2.115 ;
        RECT 3.350 1.945 3.520 2.115 ;
        RECT 3.350 1.945 3.535 2.115 ;
        RECT 3.365 1.945 3.535 2.115 ;
        RECT 3.365 1.945 3.650 2.115 ;
        RECT 3.480 1.945 3.650 2.115 ;
        RECT 3.480 1.945 3.665 2.115 ;
        RECT 3.495 1.945 3.665 2.115 ;
        RECT 3.495 1.945 3.765 2.115 ;
        RECT 3.595 1.945 3.765 2.115 ;
        RECT 3.595 1.945 3.880 2.115 ;
        RECT 3.710 1.525 3.880 1.695 ;
        RECT 3.710 1.525 3.880 2.115 ;
        RECT 3.710 1.525 3.995 1.695 ;
        RECT 3.710 1.945 3.880 2.115 ;
        RECT 3.825 1.525 3.995 1.695 ;
        RECT 3.825 1.525 4.025 1.695 ;
        RECT 3.855 1.525 4.025 1.695 ;
        RECT 3.855 1.525 4.110 1.695 ;
        RECT 3.940 1.525 4.110 1.695 ;
        RECT 3.940 1.525 4.225 1.695 ;
        RECT 4.055 1.525 4.225 1.695 ;
        RECT 4.055 1.525 4.285 1.695 ;
        RECT 4.115 1.445 4.285 1.775 ;
        RECT 4.115 1.525 4.340 1.695 ;
        RECT 4.170 1.525 4.340 1.695 ;
        RECT 4.170 1.525 4.455 1.695 ;
        RECT 4.285 1.525 4.455 1.695 ;
        RECT 4.285 1.525 4.500 1.695 ;
        RECT 4.330 1.525 4.500 1.695 ;
        RECT 4.330 1.525 4.570 1.695 ;
        RECT 4.400 1.525 4.570 1.695 ;
        RECT 4.400 1.525 4.625 1.695 ;
        RECT 4.455 1.525 4.625 1.695 ;
        RECT 4.455 1.525 4.685 1.695 ;
        RECT 4.515 1.525 4.685 1.695 ;
        RECT 4.515 1.525 4.800 1.695 ;
        RECT 4.630 1.525 4.800 1.695 ;
        RECT 4.630 1.525 4.915 1.695 ;
        RECT 4.745 1.525 4.915 1.695 ;
        RECT 4.745 1.525 4.965 1.695 ;
        RECT 4.795 0.265 4.965 0.595 ;
        RECT 4.795 0.265 4.965 0.935 ;
        RECT 4.795 0.765 4.965 0.935 ;
        RECT 4.795 0.765 4.965 1.105 ;
        RECT 4.795 0.935 4.965 1.105 ;
        RECT 4.795 0.935 4.965 1.275 ;
        RECT 4.795 1.105 4.965 1.275 ;
        RECT 4.795 1.105 4.965 1.695 ;
        RECT 4.795 1.525 4.965 1.695 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.340 1.445 0.510 1.775 ;
      RECT 0.340 1.525 0.545 1.695 ;
      RECT 0.375 1.525 0.545 1.695 ;
      RECT 0.375 1.525 0.545 2.115 ;
      RECT 0.375 1.945 0.545 2.115 ;
      RECT 0.375 1.945 0.660 2.115 ;
      RECT 0.490 1.945 0.660 2.115 ;
      RECT 0.490 1.945 0.725 2.115 ;
      RECT 0.555 1.945 0.725 2.115 ;
      RECT 0.555 1.945 0.775 2.115 ;
      RECT 0.605 1.945 0.775 2.115 ;
      RECT 0.605 1.945 0.850 2.115 ;
      RECT 0.680 1.945 0.850 2.115 ;
      RECT 0.680 1.945 0.890 2.115 ;
      RECT 0.720 1.945 0.890 2.115 ;
      RECT 0.720 1.945 1.005 2.115 ;
      RECT 0.835 1.945 1.005 2.115 ;
      RECT 0.835 1.945 1.120 2.115 ;
      RECT 0.950 1.945 1.120 2.115 ;
      RECT 0.950 1.945 1.190 2.115 ;
      RECT 1.020 1.445 1.190 1.775 ;
      RECT 1.020 1.525 1.235 1.695 ;
      RECT 1.020 1.945 1.190 2.115 ;
      RECT 1.020 1.945 1.235 2.115 ;
      RECT 1.065 1.525 1.235 1.695 ;
      RECT 1.065 1.945 1.235 2.115 ;
      RECT 1.065 1.945 1.350 2.115 ;
      RECT 1.180 1.945 1.350 2.115 ;
      RECT 1.180 1.945 1.405 2.115 ;
      RECT 1.235 1.945 1.405 2.115 ;
      RECT 1.235 1.945 1.465 2.115 ;
      RECT 1.295 1.945 1.465 2.115 ;
      RECT 1.295 1.945 1.580 2.115 ;
      RECT 1.410 1.525 1.580 1.695 ;
      RECT 1.410 1.525 1.580 2.115 ;
      RECT 1.410 1.525 1.620 1.695 ;
      RECT 1.410 1.945 1.580 2.115 ;
      RECT 1.450 0.765 1.620 0.935 ;
      RECT 1.450 0.765 1.620 1.105 ;
      RECT 1.450 0.765 1.695 0.935 ;
      RECT 1.450 0.935 1.620 1.105 ;
      RECT 1.450 0.935 1.620 1.275 ;
      RECT 1.450 1.105 1.620 1.275 ;
      RECT 1.450 1.105 1.620 1.775 ;
      RECT 1.450 1.445 1.620 1.775 ;
      RECT 1.525 0.765 1.695 0.935 ;
      RECT 1.525 0.765 1.810 0.935 ;
      RECT 1.640 0.765 1.810 0.935 ;
      RECT 1.640 0.765 1.835 0.935 ;
      RECT 1.665 0.765 1.835 0.935 ;
      RECT 1.665 0.765 1.925 0.935 ;
      RECT 1.755 0.765 1.925 0.935 ;
      RECT 1.755 0.765 2.040 0.935 ;
      RECT 1.870 0.345 2.040 0.515 ;
      RECT 1.870 0.345 2.040 0.935 ;
      RECT 1.870 0.345 2.050 0.515 ;
      RECT 1.870 0.765 2.040 0.935 ;
      RECT 1.870 1.525 2.040 1.695 ;
      RECT 1.870 1.525 2.050 1.695 ;
      RECT 1.880 0.345 2.050 0.515 ;
      RECT 1.880 0.345 2.155 0.515 ;
      RECT 1.880 1.445 2.050 1.775 ;
      RECT 1.985 0.345 2.155 0.515 ;
      RECT 1.985 0.345 2.265 0.515 ;
      RECT 2.095 0.345 2.265 0.515 ;
      RECT 2.095 0.345 2.270 0.515 ;
      RECT 2.100 0.345 2.270 0.515 ;
      RECT 2.100 0.345 2.385 0.515 ;
      RECT 2.215 0.345 2.385 0.515 ;
      RECT 2.215 0.345 2.390 0.515 ;
      RECT 2.220 0.345 2.390 0.515 ;
      RECT 2.220 0.345 2.500 0.515 ;
      RECT 2.330 0.345 2.500 0.515 ;
      RECT 2.330 0.345 2.615 0.515 ;
      RECT 2.445 0.345 2.615 0.515 ;
      RECT 2.445 0.345 2.730 0.515 ;
      RECT 2.560 0.265 2.730 0.595 ;
      RECT 2.560 0.345 2.845 0.515 ;
      RECT 2.675 0.345 2.845 0.515 ;
      RECT 2.675 0.345 2.945 0.515 ;
      RECT 2.775 0.345 2.945 0.515 ;
      RECT 2.775 0.345 2.960 0.515 ;
      RECT 2.790 0.345 2.960 0.515 ;
      RECT 2.790 0.345 3.075 0.515 ;
      RECT 2.905 0.345 3.075 0.515 ;
      RECT 2.905 0.345 3.180 0.515 ;
      RECT 3.010 0.345 3.180 0.515 ;
      RECT 3.010 0.345 3.190 0.515 ;
      RECT 3.020 0.345 3.190 0.515 ;
      RECT 3.020 0.345 3.305 0.515 ;
      RECT 3.135 0.345 3.305 0.515 ;
      RECT 3.135 0.345 3.420 0.515 ;
      RECT 3.250 0.345 3.420 0.515 ;
      RECT 3.250 0.345 3.520 0.515 ;
      RECT 3.350 0.345 3.520 0.515 ;
      RECT 3.350 0.345 3.535 0.515 ;
      RECT 3.350 1.445 3.520 1.775 ;
      RECT 3.350 1.525 3.535 1.695 ;
      RECT 3.365 0.345 3.535 0.515 ;
      RECT 3.365 0.345 3.650 0.515 ;
      RECT 3.365 1.105 3.535 1.275 ;
      RECT 3.365 1.105 3.535 1.695 ;
      RECT 3.365 1.105 3.650 1.275 ;
      RECT 3.365 1.525 3.535 1.695 ;
      RECT 3.480 0.345 3.650 0.515 ;
      RECT 3.480 0.345 3.665 0.515 ;
      RECT 3.480 1.105 3.650 1.275 ;
      RECT 3.480 1.105 3.665 1.275 ;
      RECT 3.495 0.345 3.665 0.515 ;
      RECT 3.495 0.345 3.765 0.515 ;
      RECT 3.495 1.105 3.665 1.275 ;
      RECT 3.495 1.105 3.765 1.275 ;
      RECT 3.595 0.345 3.765 0.515 ;
      RECT 3.595 0.345 3.880 0.515 ;
      RECT 3.595 1.105 3.765 1.275 ;
      RECT 3.595 1.105 3.880 1.275 ;
      RECT 3.710 0.345 3.880 0.515 ;
      RECT 3.710 0.345 3.880 0.935 ;
      RECT 3.710 0.765 3.880 0.935 ;
      RECT 3.710 0.765 3.880 1.105 ;
      RECT 3.710 0.765 3.995 0.935 ;
      RECT 3.710 0.935 3.880 1.105 ;
      RECT 3.710 0.935 3.880 1.275 ;
      RECT 3.710 1.105 3.880 1.275 ;
      RECT 3.825 0.765 3.995 0.935 ;
      RECT 3.825 0.765 4.025 0.935 ;
      RECT 3.855 0.765 4.025 0.935 ;
      RECT 3.855 0.765 4.110 0.935 ;
      RECT 3.940 0.765 4.110 0.935 ;
      RECT 3.940 0.765 4.225 0.935 ;
      RECT 4.055 0.765 4.225 0.935 ;
      RECT 4.055 0.765 4.285 0.935 ;
      RECT 4.115 0.765 4.285 0.935 ;
      RECT 4.115 0.765 4.340 0.935 ;
      RECT 4.170 0.765 4.340 0.935 ;
      RECT 4.170 0.765 4.455 0.935 ;
      RECT 4.285 0.765 4.455 0.935 ;
      RECT 4.285 0.765 4.500 0.935 ;
      RECT 4.330 0.765 4.500 0.935 ;
      RECT 4.330 0.765 4.570 0.935 ;
      RECT 4.400 0.765 4.570 0.935 ;
      RECT 4.400 0.765 4.625 0.935 ;
      RECT 4.455 0.765 4.625 0.935 ;
      RECT 4.455 0.765 4.625 1.185 ;
      RECT 4.455 0.855 4.625 1.185 ;
      RECT 5.780 1.525 5.950 1.695 ;
      RECT 5.780 1.525 6.065 1.695 ;
      RECT 5.895 1.525 6.065 1.695 ;
      RECT 5.895 1.525 6.125 1.695 ;
      RECT 5.955 1.445 6.125 1.775 ;
    LAYER met1 ;
      RECT 1.005 1.495 1.295 1.725 ;
      RECT 1.080 1.540 1.220 1.680 ;
      RECT 1.080 1.540 1.335 1.680 ;
      RECT 1.195 1.540 1.335 1.680 ;
      RECT 1.195 1.540 1.390 1.680 ;
      RECT 1.250 1.540 1.390 1.680 ;
      RECT 1.250 1.540 1.450 1.680 ;
      RECT 1.310 1.540 1.450 1.680 ;
      RECT 1.310 1.540 1.565 1.680 ;
      RECT 1.425 1.540 1.565 1.680 ;
      RECT 1.425 1.540 1.605 1.680 ;
      RECT 1.465 1.540 1.605 1.680 ;
      RECT 1.465 1.540 1.680 1.680 ;
      RECT 1.540 1.540 1.680 1.680 ;
      RECT 1.540 1.540 1.795 1.680 ;
      RECT 1.655 1.540 1.795 1.680 ;
      RECT 1.655 1.540 1.820 1.680 ;
      RECT 1.680 1.540 1.820 1.680 ;
      RECT 1.680 1.540 1.910 1.680 ;
      RECT 1.770 1.540 1.910 1.680 ;
      RECT 1.770 1.540 2.025 1.680 ;
      RECT 1.810 1.495 2.100 1.725 ;
      RECT 1.885 1.540 2.025 1.680 ;
      RECT 1.885 1.540 2.035 1.680 ;
      RECT 1.895 1.540 2.035 1.680 ;
      RECT 1.895 1.540 2.140 1.680 ;
      RECT 2.000 1.540 2.140 1.680 ;
      RECT 2.000 1.540 2.250 1.680 ;
      RECT 2.110 1.540 2.250 1.680 ;
      RECT 2.110 1.540 2.255 1.680 ;
      RECT 2.115 1.540 2.255 1.680 ;
      RECT 2.115 1.540 2.370 1.680 ;
      RECT 2.230 1.540 2.370 1.680 ;
      RECT 2.230 1.540 2.375 1.680 ;
      RECT 2.235 1.540 2.375 1.680 ;
      RECT 2.235 1.540 2.485 1.680 ;
      RECT 2.345 1.540 2.485 1.680 ;
      RECT 2.345 1.540 2.600 1.680 ;
      RECT 2.385 0.735 2.675 0.965 ;
      RECT 2.460 0.780 2.600 0.920 ;
      RECT 2.460 0.780 2.715 0.920 ;
      RECT 2.460 1.540 2.600 1.680 ;
      RECT 2.460 1.540 2.715 1.680 ;
      RECT 2.575 0.780 2.715 0.920 ;
      RECT 2.575 0.780 2.830 0.920 ;
      RECT 2.575 1.540 2.715 1.680 ;
      RECT 2.575 1.540 2.830 1.680 ;
      RECT 2.690 0.780 2.830 0.920 ;
      RECT 2.690 0.780 2.930 0.920 ;
      RECT 2.690 1.540 2.830 1.680 ;
      RECT 2.690 1.540 2.930 1.680 ;
      RECT 2.790 0.780 2.930 0.920 ;
      RECT 2.790 0.780 2.945 0.920 ;
      RECT 2.790 1.540 2.930 1.680 ;
      RECT 2.790 1.540 2.945 1.680 ;
      RECT 2.805 0.780 2.945 0.920 ;
      RECT 2.805 0.780 3.060 0.920 ;
      RECT 2.805 1.540 2.945 1.680 ;
      RECT 2.805 1.540 3.060 1.680 ;
      RECT 2.920 0.780 3.060 0.920 ;
      RECT 2.920 0.780 3.165 0.920 ;
      RECT 2.920 1.540 3.060 1.680 ;
      RECT 2.920 1.540 3.165 1.680 ;
      RECT 3.025 0.780 3.165 0.920 ;
      RECT 3.025 0.780 3.175 0.920 ;
      RECT 3.025 1.540 3.165 1.680 ;
      RECT 3.025 1.540 3.175 1.680 ;
      RECT 3.035 0.780 3.175 0.920 ;
      RECT 3.035 0.780 3.290 0.920 ;
      RECT 3.035 1.540 3.175 1.680 ;
      RECT 3.035 1.540 3.290 1.680 ;
      RECT 3.150 0.780 3.290 0.920 ;
      RECT 3.150 0.780 3.405 0.920 ;
      RECT 3.150 1.540 3.290 1.680 ;
      RECT 3.150 1.540 3.405 1.680 ;
      RECT 3.265 0.780 3.405 0.920 ;
      RECT 3.265 0.780 3.505 0.920 ;
      RECT 3.265 1.540 3.405 1.680 ;
      RECT 3.265 1.540 3.505 1.680 ;
      RECT 3.365 0.780 3.505 0.920 ;
      RECT 3.365 0.780 3.520 0.920 ;
      RECT 3.365 1.540 3.505 1.680 ;
      RECT 3.365 1.540 3.520 1.680 ;
      RECT 3.380 0.780 3.520 0.920 ;
      RECT 3.380 0.780 3.635 0.920 ;
      RECT 3.380 1.540 3.520 1.680 ;
      RECT 3.380 1.540 3.635 1.680 ;
      RECT 3.495 0.780 3.635 0.920 ;
      RECT 3.495 0.780 3.650 0.920 ;
      RECT 3.495 1.540 3.635 1.680 ;
      RECT 3.495 1.540 3.650 1.680 ;
      RECT 3.510 0.780 3.650 0.920 ;
      RECT 3.510 0.780 3.750 0.920 ;
      RECT 3.510 1.540 3.650 1.680 ;
      RECT 3.510 1.540 3.750 1.680 ;
      RECT 3.610 0.780 3.750 0.920 ;
      RECT 3.610 0.780 3.865 0.920 ;
      RECT 3.610 1.540 3.750 1.680 ;
      RECT 3.610 1.540 3.865 1.680 ;
      RECT 3.725 0.780 3.865 0.920 ;
      RECT 3.725 0.780 3.980 0.920 ;
      RECT 3.725 1.540 3.865 1.680 ;
      RECT 3.725 1.540 3.980 1.680 ;
      RECT 3.840 0.780 3.980 0.920 ;
      RECT 3.840 0.780 4.010 0.920 ;
      RECT 3.840 1.540 3.980 1.680 ;
      RECT 3.840 1.540 4.010 1.680 ;
      RECT 3.870 0.780 4.010 0.920 ;
      RECT 3.870 0.780 4.095 0.920 ;
      RECT 3.870 1.540 4.010 1.680 ;
      RECT 3.870 1.540 4.095 1.680 ;
      RECT 3.955 0.780 4.095 0.920 ;
      RECT 3.955 0.780 4.210 0.920 ;
      RECT 3.955 1.540 4.095 1.680 ;
      RECT 3.955 1.540 4.210 1.680 ;
      RECT 4.070 0.780 4.210 0.920 ;
      RECT 4.070 0.780 4.270 0.920 ;
      RECT 4.070 1.540 4.210 1.680 ;
      RECT 4.070 1.540 4.270 1.680 ;
      RECT 4.130 0.780 4.270 0.920 ;
      RECT 4.130 0.780 4.325 0.920 ;
      RECT 4.130 1.540 4.270 1.680 ;
      RECT 4.130 1.540 4.325 1.680 ;
      RECT 4.185 0.780 4.325 0.920 ;
      RECT 4.185 0.780 4.440 0.920 ;
      RECT 4.185 1.540 4.325 1.680 ;
      RECT 4.185 1.540 4.440 1.680 ;
      RECT 4.300 0.780 4.440 0.920 ;
      RECT 4.300 0.780 4.485 0.920 ;
      RECT 4.300 1.540 4.440 1.680 ;
      RECT 4.300 1.540 4.485 1.680 ;
      RECT 4.345 0.780 4.485 0.920 ;
      RECT 4.345 0.780 4.555 0.920 ;
      RECT 4.345 1.540 4.485 1.680 ;
      RECT 4.345 1.540 4.555 1.680 ;
      RECT 4.415 0.780 4.555 0.920 ;
      RECT 4.415 0.780 4.610 0.920 ;
      RECT 4.415 1.540 4.555 1.680 ;
      RECT 4.415 1.540 4.610 1.680 ;
      RECT 4.470 0.780 4.610 0.920 ;
      RECT 4.470 0.780 4.670 0.920 ;
      RECT 4.470 1.540 4.610 1.680 ;
      RECT 4.470 1.540 4.670 1.680 ;
      RECT 4.530 0.780 4.670 0.920 ;
      RECT 4.530 0.780 4.785 0.920 ;
      RECT 4.530 1.540 4.670 1.680 ;
      RECT 4.530 1.540 4.785 1.680 ;
      RECT 4.645 0.780 4.785 0.920 ;
      RECT 4.645 0.780 4.900 0.920 ;
      RECT 4.645 1.540 4.785 1.680 ;
      RECT 4.645 1.540 4.900 1.680 ;
      RECT 4.760 0.780 4.900 0.920 ;
      RECT 4.760 0.780 4.950 0.920 ;
      RECT 4.760 1.540 4.900 1.680 ;
      RECT 4.760 1.540 4.950 1.680 ;
      RECT 4.810 0.780 4.950 0.920 ;
      RECT 4.810 0.780 4.950 1.260 ;
      RECT 4.810 1.120 4.950 1.260 ;
      RECT 4.810 1.120 5.015 1.260 ;
      RECT 4.810 1.540 4.950 1.680 ;
      RECT 4.810 1.540 5.015 1.680 ;
      RECT 4.875 1.120 5.015 1.260 ;
      RECT 4.875 1.120 5.130 1.260 ;
      RECT 4.875 1.540 5.015 1.680 ;
      RECT 4.875 1.540 5.130 1.680 ;
      RECT 4.990 1.120 5.130 1.260 ;
      RECT 4.990 1.120 5.165 1.260 ;
      RECT 4.990 1.540 5.130 1.680 ;
      RECT 4.990 1.540 5.165 1.680 ;
      RECT 5.025 1.120 5.165 1.260 ;
      RECT 5.025 1.120 5.245 1.260 ;
      RECT 5.025 1.540 5.165 1.680 ;
      RECT 5.025 1.540 5.245 1.680 ;
      RECT 5.105 1.120 5.245 1.260 ;
      RECT 5.105 1.120 5.290 1.260 ;
      RECT 5.105 1.540 5.245 1.680 ;
      RECT 5.105 1.540 5.290 1.680 ;
      RECT 5.150 1.120 5.290 1.260 ;
      RECT 5.150 1.120 5.360 1.260 ;
      RECT 5.150 1.540 5.290 1.680 ;
      RECT 5.150 1.540 5.360 1.680 ;
      RECT 5.220 1.120 5.360 1.260 ;
      RECT 5.220 1.120 5.380 1.260 ;
      RECT 5.220 1.540 5.360 1.680 ;
      RECT 5.220 1.540 5.380 1.680 ;
      RECT 5.240 1.120 5.380 1.260 ;
      RECT 5.240 1.120 5.475 1.260 ;
      RECT 5.240 1.540 5.380 1.680 ;
      RECT 5.240 1.540 5.475 1.680 ;
      RECT 5.335 1.120 5.475 1.260 ;
      RECT 5.335 1.120 5.495 1.260 ;
      RECT 5.335 1.540 5.475 1.680 ;
      RECT 5.335 1.540 5.495 1.680 ;
      RECT 5.355 1.120 5.495 1.260 ;
      RECT 5.355 1.120 5.590 1.260 ;
      RECT 5.355 1.540 5.495 1.680 ;
      RECT 5.355 1.540 5.590 1.680 ;
      RECT 5.450 1.120 5.590 1.260 ;
      RECT 5.450 1.120 5.705 1.260 ;
      RECT 5.450 1.540 5.590 1.680 ;
      RECT 5.450 1.540 5.705 1.680 ;
      RECT 5.565 1.120 5.705 1.260 ;
      RECT 5.565 1.120 5.710 1.260 ;
      RECT 5.565 1.540 5.705 1.680 ;
      RECT 5.565 1.540 5.710 1.680 ;
      RECT 5.570 1.120 5.710 1.260 ;
      RECT 5.570 1.120 5.770 1.260 ;
      RECT 5.570 1.540 5.710 1.680 ;
      RECT 5.570 1.540 5.770 1.680 ;
      RECT 5.605 1.075 5.895 1.305 ;
      RECT 5.630 1.120 5.770 1.260 ;
      RECT 5.630 1.120 5.820 1.260 ;
      RECT 5.630 1.540 5.770 1.680 ;
      RECT 5.630 1.540 5.820 1.680 ;
      RECT 5.680 1.120 5.820 1.260 ;
      RECT 5.680 1.540 5.820 1.680 ;
      RECT 5.680 1.540 5.935 1.680 ;
      RECT 5.720 1.495 6.010 1.725 ;
      RECT 5.795 1.540 5.935 1.680 ;
  END
END skcell7t_c2r

END LIBRARY
