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
  SIZE 5.520 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 0.935 ;
        RECT 1.065 0.765 1.305 0.935 ;
        RECT 1.135 0.765 1.305 0.935 ;
        RECT 1.135 0.765 1.305 1.185 ;
        RECT 1.135 0.855 1.305 1.185 ;
    END
  END D
  PIN GATE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 1.105 0.825 1.275 ;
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
        RECT 2.330 0.935 2.500 1.105 ;
        RECT 2.330 0.935 2.500 1.275 ;
        RECT 2.330 0.935 2.505 1.105 ;
        RECT 2.330 1.105 2.500 1.275 ;
        RECT 2.330 1.105 2.505 1.275 ;
        RECT 2.330 1.945 2.500 2.115 ;
        RECT 2.330 1.945 2.505 2.115 ;
        RECT 2.335 0.855 2.505 1.185 ;
        RECT 2.335 1.105 2.505 1.275 ;
        RECT 2.335 1.105 2.505 1.695 ;
        RECT 2.335 1.525 2.505 1.695 ;
        RECT 2.335 1.525 2.505 2.115 ;
        RECT 2.335 1.945 2.505 2.115 ;
    END
  END GATE_N
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.995 0.265 2.165 0.595 ;
        RECT 3.825 1.105 3.995 1.275 ;
        RECT 3.825 1.105 4.045 1.275 ;
        RECT 3.875 0.265 4.045 0.595 ;
        RECT 3.875 0.265 4.045 0.935 ;
        RECT 3.875 0.765 4.045 0.935 ;
        RECT 3.875 0.765 4.045 1.105 ;
        RECT 3.875 0.935 4.045 1.105 ;
        RECT 3.875 0.935 4.045 1.275 ;
        RECT 3.875 1.105 4.045 1.275 ;
        RECT 3.875 1.105 4.045 1.775 ;
        RECT 3.875 1.445 4.045 1.775 ;
    END
  END Q_N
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
  OBS
    LAYER li1 ;
      RECT 0.260 0.345 0.430 0.515 ;
      RECT 0.260 0.345 0.430 0.935 ;
      RECT 0.260 0.345 0.485 0.515 ;
      RECT 0.260 0.765 0.430 0.935 ;
      RECT 0.260 0.765 0.430 1.105 ;
      RECT 0.260 0.935 0.430 1.105 ;
      RECT 0.260 0.935 0.430 1.275 ;
      RECT 0.260 1.105 0.430 1.275 ;
      RECT 0.260 1.105 0.430 1.695 ;
      RECT 0.260 1.525 0.430 1.695 ;
      RECT 0.260 1.525 0.485 1.695 ;
      RECT 0.315 0.265 0.485 0.595 ;
      RECT 0.315 1.445 0.485 1.775 ;
      RECT 1.475 0.265 1.645 0.595 ;
      RECT 1.475 0.345 1.695 0.515 ;
      RECT 1.525 0.345 1.695 0.515 ;
      RECT 1.525 0.345 1.810 0.515 ;
      RECT 1.640 0.345 1.810 0.515 ;
      RECT 1.640 0.345 1.810 0.935 ;
      RECT 1.640 0.765 1.810 0.935 ;
      RECT 1.640 0.765 1.810 1.105 ;
      RECT 1.640 0.935 1.810 1.105 ;
      RECT 1.640 0.935 1.810 1.275 ;
      RECT 1.640 1.105 1.810 1.275 ;
      RECT 1.640 1.105 1.925 1.275 ;
      RECT 1.755 1.105 1.925 1.275 ;
      RECT 1.755 1.105 2.040 1.275 ;
      RECT 1.870 1.105 2.040 1.275 ;
      RECT 1.870 1.105 2.040 1.695 ;
      RECT 1.870 1.525 2.040 1.695 ;
      RECT 1.870 1.525 2.155 1.695 ;
      RECT 1.985 1.525 2.155 1.695 ;
      RECT 1.985 1.525 2.165 1.695 ;
      RECT 1.995 1.445 2.165 1.775 ;
      RECT 2.675 0.265 2.845 0.595 ;
      RECT 2.675 0.265 2.845 0.935 ;
      RECT 2.675 0.765 2.845 0.935 ;
      RECT 2.675 0.765 2.845 1.105 ;
      RECT 2.675 0.935 2.845 1.105 ;
      RECT 2.675 0.935 2.845 1.275 ;
      RECT 2.675 1.105 2.845 1.275 ;
      RECT 2.675 1.105 2.845 1.775 ;
      RECT 2.675 1.445 2.845 1.775 ;
      RECT 2.675 1.445 2.845 2.115 ;
      RECT 2.675 1.945 2.845 2.115 ;
      RECT 2.675 1.945 2.960 2.115 ;
      RECT 2.790 1.945 2.960 2.115 ;
      RECT 2.790 1.945 3.075 2.115 ;
      RECT 2.905 1.945 3.075 2.115 ;
      RECT 2.905 1.945 3.185 2.115 ;
      RECT 3.015 0.855 3.185 1.185 ;
      RECT 3.015 0.855 3.185 1.275 ;
      RECT 3.015 1.105 3.185 1.275 ;
      RECT 3.015 1.945 3.185 2.115 ;
      RECT 3.015 1.945 3.190 2.115 ;
      RECT 3.020 1.525 3.190 1.695 ;
      RECT 3.020 1.525 3.305 1.695 ;
      RECT 3.020 1.945 3.190 2.115 ;
      RECT 3.020 1.945 3.305 2.115 ;
      RECT 3.135 1.525 3.305 1.695 ;
      RECT 3.135 1.525 3.310 1.695 ;
      RECT 3.135 1.945 3.305 2.115 ;
      RECT 3.135 1.945 3.310 2.115 ;
      RECT 3.140 1.525 3.310 1.695 ;
      RECT 3.140 1.525 3.420 1.695 ;
      RECT 3.140 1.945 3.310 2.115 ;
      RECT 3.140 1.945 3.420 2.115 ;
      RECT 3.250 1.525 3.420 1.695 ;
      RECT 3.250 1.525 3.525 1.695 ;
      RECT 3.250 1.945 3.420 2.115 ;
      RECT 3.250 1.945 3.525 2.115 ;
      RECT 3.355 0.265 3.525 0.595 ;
      RECT 3.355 0.265 3.525 0.935 ;
      RECT 3.355 0.765 3.525 0.935 ;
      RECT 3.355 0.765 3.525 1.105 ;
      RECT 3.355 0.935 3.525 1.105 ;
      RECT 3.355 0.935 3.525 1.275 ;
      RECT 3.355 1.105 3.525 1.275 ;
      RECT 3.355 1.105 3.525 1.695 ;
      RECT 3.355 1.525 3.525 1.695 ;
      RECT 3.355 1.945 3.525 2.115 ;
      RECT 3.355 1.945 3.535 2.115 ;
      RECT 3.365 1.945 3.535 2.115 ;
      RECT 3.365 1.945 3.650 2.115 ;
      RECT 3.480 1.945 3.650 2.115 ;
      RECT 3.480 1.945 3.765 2.115 ;
      RECT 3.595 1.945 3.765 2.115 ;
      RECT 3.595 1.945 3.880 2.115 ;
      RECT 3.710 1.945 3.880 2.115 ;
      RECT 3.710 1.945 3.995 2.115 ;
      RECT 3.825 1.945 3.995 2.115 ;
      RECT 3.825 1.945 4.045 2.115 ;
      RECT 3.875 1.945 4.045 2.115 ;
      RECT 3.875 1.945 4.110 2.115 ;
      RECT 3.940 1.945 4.110 2.115 ;
      RECT 3.940 1.945 4.225 2.115 ;
      RECT 4.055 1.945 4.225 2.115 ;
      RECT 4.055 1.945 4.260 2.115 ;
      RECT 4.090 1.945 4.260 2.115 ;
      RECT 4.090 1.945 4.340 2.115 ;
      RECT 4.170 1.945 4.340 2.115 ;
      RECT 4.170 1.945 4.385 2.115 ;
      RECT 4.215 0.855 4.385 1.185 ;
      RECT 4.215 0.935 4.455 1.105 ;
      RECT 4.215 1.525 4.385 1.695 ;
      RECT 4.215 1.525 4.385 2.115 ;
      RECT 4.215 1.945 4.385 2.115 ;
      RECT 4.285 0.935 4.455 1.105 ;
      RECT 4.285 0.935 4.455 1.275 ;
      RECT 4.285 1.105 4.455 1.275 ;
      RECT 4.695 0.765 4.865 0.935 ;
      RECT 4.695 0.765 4.865 1.185 ;
      RECT 4.695 0.765 4.915 0.935 ;
      RECT 4.695 0.855 4.865 1.185 ;
      RECT 4.745 0.765 4.915 0.935 ;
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
    LAYER met1 ;
      RECT 0.255 0.395 0.545 0.625 ;
      RECT 0.330 0.440 0.470 0.580 ;
      RECT 0.330 0.440 0.530 0.580 ;
      RECT 0.390 0.440 0.530 0.580 ;
      RECT 0.390 0.440 0.645 0.580 ;
      RECT 0.505 0.440 0.645 0.580 ;
      RECT 0.505 0.440 0.685 0.580 ;
      RECT 0.545 0.440 0.685 0.580 ;
      RECT 0.545 0.440 0.760 0.580 ;
      RECT 0.595 1.495 0.885 1.725 ;
      RECT 0.620 0.440 0.760 0.580 ;
      RECT 0.620 0.440 0.810 0.580 ;
      RECT 0.670 0.440 0.810 0.580 ;
      RECT 0.670 0.440 0.875 0.580 ;
      RECT 0.670 1.540 0.810 1.680 ;
      RECT 0.670 1.540 0.875 1.680 ;
      RECT 0.735 0.440 0.875 0.580 ;
      RECT 0.735 0.440 0.990 0.580 ;
      RECT 0.735 1.540 0.875 1.680 ;
      RECT 0.735 1.540 0.990 1.680 ;
      RECT 0.850 0.440 0.990 0.580 ;
      RECT 0.850 0.440 1.105 0.580 ;
      RECT 0.850 1.540 0.990 1.680 ;
      RECT 0.850 1.540 1.105 1.680 ;
      RECT 0.965 0.440 1.105 0.580 ;
      RECT 0.965 0.440 1.200 0.580 ;
      RECT 0.965 1.540 1.105 1.680 ;
      RECT 0.965 1.540 1.200 1.680 ;
      RECT 1.060 0.440 1.200 0.580 ;
      RECT 1.060 0.440 1.220 0.580 ;
      RECT 1.060 1.540 1.200 1.680 ;
      RECT 1.060 1.540 1.220 1.680 ;
      RECT 1.080 0.440 1.220 0.580 ;
      RECT 1.080 0.440 1.290 0.580 ;
      RECT 1.080 1.540 1.220 1.680 ;
      RECT 1.080 1.540 1.290 1.680 ;
      RECT 1.150 0.440 1.290 0.580 ;
      RECT 1.150 0.440 1.335 0.580 ;
      RECT 1.150 1.540 1.290 1.680 ;
      RECT 1.150 1.540 1.335 1.680 ;
      RECT 1.195 0.440 1.335 0.580 ;
      RECT 1.195 0.440 1.415 0.580 ;
      RECT 1.195 1.540 1.335 1.680 ;
      RECT 1.195 1.540 1.415 1.680 ;
      RECT 1.275 0.440 1.415 0.580 ;
      RECT 1.275 0.440 1.450 0.580 ;
      RECT 1.275 1.540 1.415 1.680 ;
      RECT 1.275 1.540 1.450 1.680 ;
      RECT 1.310 0.440 1.450 0.580 ;
      RECT 1.310 0.440 1.565 0.580 ;
      RECT 1.310 1.540 1.450 1.680 ;
      RECT 1.310 1.540 1.565 1.680 ;
      RECT 1.350 1.495 1.640 1.725 ;
      RECT 1.425 0.440 1.565 0.580 ;
      RECT 1.425 0.440 1.630 0.580 ;
      RECT 1.425 1.540 1.565 1.680 ;
      RECT 1.490 0.440 1.630 0.580 ;
      RECT 1.490 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.795 0.920 ;
      RECT 1.655 0.780 1.795 0.920 ;
      RECT 1.655 0.780 1.795 1.260 ;
      RECT 1.655 1.120 1.795 1.260 ;
      RECT 1.655 1.120 1.910 1.260 ;
      RECT 1.770 1.120 1.910 1.260 ;
      RECT 1.770 1.120 2.025 1.260 ;
      RECT 1.885 1.120 2.025 1.260 ;
      RECT 1.885 1.120 2.140 1.260 ;
      RECT 1.935 0.395 2.225 0.625 ;
      RECT 1.935 1.495 2.225 1.725 ;
      RECT 2.000 1.120 2.140 1.260 ;
      RECT 2.000 1.120 2.150 1.260 ;
      RECT 2.010 0.440 2.150 0.580 ;
      RECT 2.010 0.440 2.255 0.580 ;
      RECT 2.010 1.120 2.150 1.260 ;
      RECT 2.010 1.120 2.255 1.260 ;
      RECT 2.010 1.540 2.150 1.680 ;
      RECT 2.010 1.540 2.150 2.000 ;
      RECT 2.010 1.860 2.150 2.000 ;
      RECT 2.010 1.860 2.255 2.000 ;
      RECT 2.115 0.440 2.255 0.580 ;
      RECT 2.115 0.440 2.365 0.580 ;
      RECT 2.115 1.120 2.255 1.260 ;
      RECT 2.115 1.120 2.365 1.260 ;
      RECT 2.115 1.860 2.255 2.000 ;
      RECT 2.115 1.860 2.365 2.000 ;
      RECT 2.150 1.725 2.225 1.860 ;
      RECT 2.225 0.440 2.365 0.580 ;
      RECT 2.225 0.440 2.370 0.580 ;
      RECT 2.225 1.120 2.365 1.260 ;
      RECT 2.225 1.120 2.370 1.260 ;
      RECT 2.225 1.860 2.365 2.000 ;
      RECT 2.225 1.860 2.370 2.000 ;
      RECT 2.230 0.440 2.370 0.580 ;
      RECT 2.230 0.440 2.485 0.580 ;
      RECT 2.230 1.120 2.370 1.260 ;
      RECT 2.230 1.120 2.485 1.260 ;
      RECT 2.230 1.860 2.370 2.000 ;
      RECT 2.230 1.860 2.485 2.000 ;
      RECT 2.345 0.440 2.485 0.580 ;
      RECT 2.345 0.440 2.490 0.580 ;
      RECT 2.345 1.120 2.485 1.260 ;
      RECT 2.345 1.120 2.490 1.260 ;
      RECT 2.345 1.860 2.485 2.000 ;
      RECT 2.345 1.860 2.490 2.000 ;
      RECT 2.350 0.440 2.490 0.580 ;
      RECT 2.350 0.440 2.600 0.580 ;
      RECT 2.350 1.120 2.490 1.260 ;
      RECT 2.350 1.120 2.600 1.260 ;
      RECT 2.350 1.860 2.490 2.000 ;
      RECT 2.350 1.860 2.600 2.000 ;
      RECT 2.460 0.440 2.600 0.580 ;
      RECT 2.460 0.440 2.715 0.580 ;
      RECT 2.460 1.120 2.600 1.260 ;
      RECT 2.460 1.120 2.715 1.260 ;
      RECT 2.460 1.860 2.600 2.000 ;
      RECT 2.460 1.860 2.715 2.000 ;
      RECT 2.575 0.440 2.715 0.580 ;
      RECT 2.575 0.440 2.830 0.580 ;
      RECT 2.575 1.120 2.715 1.260 ;
      RECT 2.575 1.120 2.830 1.260 ;
      RECT 2.575 1.860 2.715 2.000 ;
      RECT 2.575 1.860 2.830 2.000 ;
      RECT 2.690 0.440 2.830 0.580 ;
      RECT 2.690 0.440 2.945 0.580 ;
      RECT 2.690 1.120 2.830 1.260 ;
      RECT 2.690 1.120 2.945 1.260 ;
      RECT 2.690 1.860 2.830 2.000 ;
      RECT 2.690 1.860 2.945 2.000 ;
      RECT 2.805 0.440 2.945 0.580 ;
      RECT 2.805 0.440 3.060 0.580 ;
      RECT 2.805 1.120 2.945 1.260 ;
      RECT 2.805 1.120 3.060 1.260 ;
      RECT 2.805 1.860 2.945 2.000 ;
      RECT 2.805 1.860 3.060 2.000 ;
      RECT 2.920 0.440 3.060 0.580 ;
      RECT 2.920 0.440 3.170 0.580 ;
      RECT 2.920 1.120 3.060 1.260 ;
      RECT 2.920 1.120 3.170 1.260 ;
      RECT 2.920 1.540 3.060 1.680 ;
      RECT 2.920 1.540 3.060 2.000 ;
      RECT 2.920 1.540 3.170 1.680 ;
      RECT 2.920 1.860 3.060 2.000 ;
      RECT 2.955 1.075 3.245 1.305 ;
      RECT 2.960 1.495 3.250 1.725 ;
      RECT 3.030 0.440 3.170 0.580 ;
      RECT 3.030 0.440 3.175 0.580 ;
      RECT 3.030 1.120 3.170 1.260 ;
      RECT 3.030 1.540 3.170 1.680 ;
      RECT 3.030 1.540 3.175 1.680 ;
      RECT 3.035 0.440 3.175 0.580 ;
      RECT 3.035 0.440 3.290 0.580 ;
      RECT 3.035 1.540 3.175 1.680 ;
      RECT 3.150 0.440 3.290 0.580 ;
      RECT 3.150 0.440 3.295 0.580 ;
      RECT 3.155 0.440 3.295 0.580 ;
      RECT 3.155 0.440 3.405 0.580 ;
      RECT 3.265 0.440 3.405 0.580 ;
      RECT 3.265 0.440 3.510 0.580 ;
      RECT 3.370 0.440 3.510 0.580 ;
      RECT 3.370 0.440 3.520 0.580 ;
      RECT 3.380 0.440 3.520 0.580 ;
      RECT 3.380 0.440 3.635 0.580 ;
      RECT 3.495 0.440 3.635 0.580 ;
      RECT 3.495 0.440 3.750 0.580 ;
      RECT 3.610 0.440 3.750 0.580 ;
      RECT 3.610 0.440 3.865 0.580 ;
      RECT 3.725 0.440 3.865 0.580 ;
      RECT 3.725 0.440 3.980 0.580 ;
      RECT 3.815 0.395 4.105 0.625 ;
      RECT 3.840 0.440 3.980 0.580 ;
      RECT 3.840 0.440 4.030 0.580 ;
      RECT 3.890 0.440 4.030 0.580 ;
      RECT 4.155 1.495 4.445 1.725 ;
      RECT 4.225 1.075 4.515 1.305 ;
      RECT 4.230 1.540 4.370 1.680 ;
      RECT 4.230 1.540 4.440 1.680 ;
      RECT 4.300 0.440 4.440 0.580 ;
      RECT 4.300 0.440 4.440 0.920 ;
      RECT 4.300 0.440 4.555 0.580 ;
      RECT 4.300 0.780 4.440 0.920 ;
      RECT 4.300 0.780 4.440 1.260 ;
      RECT 4.300 1.120 4.440 1.260 ;
      RECT 4.300 1.540 4.440 1.680 ;
      RECT 4.300 1.540 4.555 1.680 ;
      RECT 4.415 0.440 4.555 0.580 ;
      RECT 4.415 0.440 4.670 0.580 ;
      RECT 4.415 1.540 4.555 1.680 ;
      RECT 4.415 1.540 4.670 1.680 ;
      RECT 4.530 0.440 4.670 0.580 ;
      RECT 4.530 0.440 4.760 0.580 ;
      RECT 4.530 1.540 4.670 1.680 ;
      RECT 4.530 1.540 4.760 1.680 ;
      RECT 4.620 0.440 4.760 0.580 ;
      RECT 4.620 0.440 4.785 0.580 ;
      RECT 4.620 1.540 4.760 1.680 ;
      RECT 4.620 1.540 4.785 1.680 ;
      RECT 4.645 0.440 4.785 0.580 ;
      RECT 4.645 0.440 4.850 0.580 ;
      RECT 4.645 1.540 4.785 1.680 ;
      RECT 4.645 1.540 4.850 1.680 ;
      RECT 4.685 0.735 4.975 0.965 ;
      RECT 4.710 0.440 4.850 0.580 ;
      RECT 4.710 0.440 4.900 0.580 ;
      RECT 4.710 1.540 4.850 1.680 ;
      RECT 4.710 1.540 4.900 1.680 ;
      RECT 4.760 0.440 4.900 0.580 ;
      RECT 4.760 0.440 4.975 0.580 ;
      RECT 4.760 0.780 4.900 0.920 ;
      RECT 4.760 0.780 4.900 1.260 ;
      RECT 4.760 1.120 4.900 1.260 ;
      RECT 4.760 1.120 4.900 1.680 ;
      RECT 4.760 1.540 4.900 1.680 ;
      RECT 4.835 0.440 4.975 0.580 ;
      RECT 4.835 0.440 5.015 0.580 ;
      RECT 4.875 0.440 5.015 0.580 ;
      RECT 4.875 0.440 5.130 0.580 ;
      RECT 4.990 0.440 5.130 0.580 ;
      RECT 4.990 0.440 5.190 0.580 ;
      RECT 5.050 0.440 5.190 0.580 ;
      RECT 5.050 0.440 5.245 0.580 ;
      RECT 5.105 0.440 5.245 0.580 ;
      RECT 5.105 0.440 5.360 0.580 ;
      RECT 5.145 0.735 5.435 0.965 ;
      RECT 5.220 0.440 5.360 0.580 ;
      RECT 5.220 0.440 5.360 0.920 ;
      RECT 5.220 0.780 5.360 0.920 ;
  END
END skcell7t_latn

END LIBRARY
