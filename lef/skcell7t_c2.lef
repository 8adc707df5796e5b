# ----------------------------------------------------------------------------
# skcell7t_c2.lef  Abstract written by skcellsynth from the drawn cell
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skcell7t_c2
  CLASS CORE ;
  FOREIGN skcell7t_c2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.800 0.765 3.970 0.935 ;
        RECT 3.800 0.765 3.970 1.185 ;
        RECT 3.800 0.765 3.995 0.935 ;
        RECT 3.800 0.855 3.970 1.185 ;
        RECT 3.825 0.765 3.995 0.935 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.080 0.765 2.250 0.935 ;
        RECT 2.080 0.765 2.250 1.185 ;
        RECT 2.080 0.765 2.270 0.935 ;
        RECT 2.080 0.855 2.250 1.185 ;
        RECT 2.100 0.765 2.270 0.935 ;
        RECT 2.100 0.765 2.375 0.935 ;
        RECT 2.205 0.765 2.375 0.935 ;
        RECT 2.205 0.765 2.385 0.935 ;
        RECT 2.215 0.765 2.385 0.935 ;
        RECT 2.215 0.765 2.500 0.935 ;
        RECT 2.330 0.765 2.500 0.935 ;
        RECT 2.330 0.765 2.590 0.935 ;
        RECT 2.420 0.765 2.590 0.935 ;
        RECT 2.420 0.765 2.615 0.935 ;
        RECT 2.445 0.765 2.615 0.935 ;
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
        RECT 0.230 -0.085 0.400 0.085 ;
        RECT 0.230 -0.085 0.400 0.595 ;
        RECT 0.230 0.265 0.400 0.595 ;
        RECT 4.685 -0.085 4.855 0.595 ;
        RECT 4.685 0.265 4.855 0.595 ;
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
        RECT 0.950 1.445 1.120 1.775 ;
        RECT 0.950 1.445 1.120 2.115 ;
        RECT 0.950 1.945 1.120 2.115 ;
        RECT 0.950 1.945 1.120 2.465 ;
        RECT 0.950 2.295 1.120 2.465 ;
        RECT 3.710 1.445 3.880 2.115 ;
        RECT 3.710 1.945 3.880 2.115 ;
        RECT 3.710 1.945 3.880 2.465 ;
        RECT 4.630 1.525 4.800 1.695 ;
        RECT 4.630 1.525 4.800 2.115 ;
        RECT 4.630 1.525 4.855 1.695 ;
        RECT 4.630 1.945 4.800 2.115 ;
        RECT 4.630 1.945 4.800 2.465 ;
        RECT 4.685 1.445 4.855 2.115 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.400 0.765 1.570 0.935 ;
        RECT 1.400 0.765 1.570 1.185 ;
        RECT 1.400 0.855 1.570 1.185 ;
        RECT 5.115 0.265 5.285 0.595 ;
        RECT 5.115 0.265 5.285 0.935 ;
        RECT 5.115 0.765 5.285 0.935 ;
        RECT 5.115 0.765 5.285 1.105 ;
        RECT 5.115 0.935 5.285 1.105 ;
        RECT 5.115 0.935 5.285 1.275 ;
        RECT 5.115 1.105 5.285 1.275 ;
        RECT 5.115 1.105 5.285 1.775 ;
        RECT 5.115 1.105 5.375 1.275 ;
        RECT 5.115 1.445 5.285 1.775 ;
        RECT 5.205 1.105 5.375 1.275 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 1.740 0.265 1.910 0.595 ;
      RECT 1.740 0.265 1.910 0.935 ;
      RECT 1.740 0.765 1.910 0.935 ;
      RECT 1.740 0.765 1.910 1.105 ;
      RECT 1.740 0.935 1.910 1.105 ;
      RECT 1.740 0.935 1.910 1.275 ;
      RECT 1.740 1.105 1.910 1.275 ;
      RECT 1.740 1.105 1.910 1.775 ;
      RECT 1.740 1.445 1.910 1.775 ;
      RECT 1.740 1.525 1.925 1.695 ;
      RECT 1.755 1.525 1.925 1.695 ;
      RECT 1.755 1.525 2.040 1.695 ;
      RECT 1.870 1.525 2.040 1.695 ;
      RECT 1.870 1.525 2.155 1.695 ;
      RECT 1.985 1.525 2.155 1.695 ;
      RECT 1.985 1.525 2.250 1.695 ;
      RECT 2.080 1.525 2.250 1.695 ;
      RECT 2.080 1.525 2.250 2.115 ;
      RECT 2.080 1.945 2.250 2.115 ;
      RECT 2.080 1.945 2.270 2.115 ;
      RECT 2.100 1.945 2.270 2.115 ;
      RECT 2.100 1.945 2.375 2.115 ;
      RECT 2.205 1.945 2.375 2.115 ;
      RECT 2.205 1.945 2.385 2.115 ;
      RECT 2.215 1.945 2.385 2.115 ;
      RECT 2.215 1.945 2.500 2.115 ;
      RECT 2.330 1.945 2.500 2.115 ;
      RECT 2.330 1.945 2.590 2.115 ;
      RECT 2.420 0.265 2.590 0.595 ;
      RECT 2.420 0.345 2.615 0.515 ;
      RECT 2.420 1.445 2.590 1.775 ;
      RECT 2.420 1.525 2.615 1.695 ;
      RECT 2.420 1.945 2.590 2.115 ;
      RECT 2.420 1.945 2.615 2.115 ;
      RECT 2.445 0.345 2.615 0.515 ;
      RECT 2.445 0.345 2.730 0.515 ;
      RECT 2.445 1.525 2.615 1.695 ;
      RECT 2.445 1.945 2.615 2.115 ;
      RECT 2.445 1.945 2.730 2.115 ;
      RECT 2.560 0.345 2.730 0.515 ;
      RECT 2.560 0.345 2.805 0.515 ;
      RECT 2.560 1.945 2.730 2.115 ;
      RECT 2.560 1.945 2.805 2.115 ;
      RECT 2.635 0.345 2.805 0.515 ;
      RECT 2.635 0.345 2.845 0.515 ;
      RECT 2.635 1.945 2.805 2.115 ;
      RECT 2.635 1.945 2.845 2.115 ;
      RECT 2.675 0.345 2.845 0.515 ;
      RECT 2.675 0.345 2.960 0.515 ;
      RECT 2.675 1.945 2.845 2.115 ;
      RECT 2.675 1.945 2.960 2.115 ;
      RECT 2.790 0.345 2.960 0.515 ;
      RECT 2.790 0.345 3.020 0.515 ;
      RECT 2.790 1.525 2.960 1.695 ;
      RECT 2.790 1.525 2.960 2.115 ;
      RECT 2.790 1.525 3.020 1.695 ;
      RECT 2.790 1.945 2.960 2.115 ;
      RECT 2.850 0.345 3.020 0.515 ;
      RECT 2.850 0.345 3.075 0.515 ;
      RECT 2.850 1.105 3.020 1.275 ;
      RECT 2.850 1.105 3.020 1.775 ;
      RECT 2.850 1.105 3.075 1.275 ;
      RECT 2.850 1.445 3.020 1.775 ;
      RECT 2.905 0.345 3.075 0.515 ;
      RECT 2.905 0.345 3.190 0.515 ;
      RECT 2.905 1.105 3.075 1.275 ;
      RECT 2.905 1.105 3.190 1.275 ;
      RECT 3.020 0.345 3.190 0.515 ;
      RECT 3.020 0.345 3.235 0.515 ;
      RECT 3.020 1.105 3.190 1.275 ;
      RECT 3.020 1.105 3.235 1.275 ;
      RECT 3.065 0.345 3.235 0.515 ;
      RECT 3.065 0.345 3.305 0.515 ;
      RECT 3.065 1.105 3.235 1.275 ;
      RECT 3.065 1.105 3.305 1.275 ;
      RECT 3.135 0.345 3.305 0.515 ;
      RECT 3.135 0.345 3.420 0.515 ;
      RECT 3.135 1.105 3.305 1.275 ;
      RECT 3.135 1.105 3.420 1.275 ;
      RECT 3.250 0.345 3.420 0.515 ;
      RECT 3.250 0.345 3.450 0.515 ;
      RECT 3.250 1.105 3.420 1.275 ;
      RECT 3.250 1.105 3.450 1.275 ;
      RECT 3.250 1.525 3.420 1.695 ;
      RECT 3.250 1.525 3.450 1.695 ;
      RECT 3.280 0.345 3.450 0.515 ;
      RECT 3.280 0.345 3.535 0.515 ;
      RECT 3.280 1.105 3.450 1.275 ;
      RECT 3.280 1.105 3.535 1.275 ;
      RECT 3.280 1.445 3.450 1.775 ;
      RECT 3.365 0.345 3.535 0.515 ;
      RECT 3.365 0.345 3.650 0.515 ;
      RECT 3.365 1.105 3.535 1.275 ;
      RECT 3.480 0.345 3.650 0.515 ;
      RECT 3.480 0.345 3.665 0.515 ;
      RECT 3.495 0.345 3.665 0.515 ;
      RECT 3.495 0.345 3.765 0.515 ;
      RECT 3.595 0.345 3.765 0.515 ;
      RECT 3.595 0.345 3.880 0.515 ;
      RECT 3.710 0.345 3.880 0.515 ;
      RECT 3.710 0.345 3.970 0.515 ;
      RECT 3.800 0.345 3.970 0.515 ;
      RECT 3.800 0.345 3.995 0.515 ;
      RECT 3.825 0.345 3.995 0.515 ;
      RECT 3.825 0.345 4.095 0.515 ;
      RECT 3.925 0.345 4.095 0.515 ;
      RECT 3.925 0.345 4.110 0.515 ;
      RECT 3.940 0.345 4.110 0.515 ;
      RECT 3.940 0.345 4.225 0.515 ;
      RECT 4.055 0.345 4.225 0.515 ;
      RECT 4.055 0.345 4.310 0.515 ;
      RECT 4.055 1.525 4.225 1.695 ;
      RECT 4.055 1.525 4.310 1.695 ;
      RECT 4.140 0.265 4.310 0.595 ;
      RECT 4.140 1.445 4.310 1.775 ;
      RECT 4.285 1.105 4.455 1.275 ;
      RECT 4.285 1.105 4.525 1.275 ;
      RECT 4.355 1.105 4.525 1.275 ;
      RECT 4.355 1.105 4.570 1.275 ;
      RECT 4.400 1.105 4.570 1.275 ;
      RECT 4.400 1.105 4.685 1.275 ;
      RECT 4.515 1.105 4.685 1.275 ;
      RECT 4.515 1.105 4.800 1.275 ;
      RECT 4.630 1.105 4.800 1.275 ;
      RECT 4.630 1.105 4.855 1.275 ;
      RECT 4.685 1.105 4.855 1.275 ;
      RECT 4.685 1.105 4.915 1.275 ;
      RECT 4.745 0.935 4.915 1.105 ;
      RECT 4.745 0.935 4.915 1.275 ;
      RECT 4.745 0.935 4.945 1.105 ;
      RECT 4.745 1.105 4.915 1.275 ;
      RECT 4.775 0.855 4.945 1.185 ;
    LAYER met1 ;
      RECT 1.340 0.735 1.630 0.965 ;
      RECT 1.415 0.440 1.555 0.580 ;
      RECT 1.415 0.440 1.555 0.920 ;
      RECT 1.415 0.440 1.565 0.580 ;
      RECT 1.415 0.780 1.555 0.920 ;
      RECT 1.425 0.440 1.565 0.580 ;
      RECT 1.425 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.895 0.580 ;
      RECT 1.755 0.440 1.895 0.580 ;
      RECT 1.755 0.440 1.910 0.580 ;
      RECT 1.770 0.440 1.910 0.580 ;
      RECT 1.770 0.440 2.025 0.580 ;
      RECT 1.885 0.440 2.025 0.580 ;
      RECT 1.885 0.440 2.140 0.580 ;
      RECT 2.000 0.440 2.140 0.580 ;
      RECT 2.000 0.440 2.235 0.580 ;
      RECT 2.095 0.440 2.235 0.580 ;
      RECT 2.095 0.440 2.255 0.580 ;
      RECT 2.115 0.440 2.255 0.580 ;
      RECT 2.115 0.440 2.360 0.580 ;
      RECT 2.220 0.440 2.360 0.580 ;
      RECT 2.220 0.440 2.370 0.580 ;
      RECT 2.230 0.440 2.370 0.580 ;
      RECT 2.230 0.440 2.485 0.580 ;
      RECT 2.345 0.440 2.485 0.580 ;
      RECT 2.345 0.440 2.575 0.580 ;
      RECT 2.385 1.495 2.675 1.725 ;
      RECT 2.435 0.440 2.575 0.580 ;
      RECT 2.435 0.440 2.600 0.580 ;
      RECT 2.460 0.440 2.600 0.580 ;
      RECT 2.460 0.440 2.715 0.580 ;
      RECT 2.460 1.540 2.600 1.680 ;
      RECT 2.460 1.540 2.715 1.680 ;
      RECT 2.575 0.440 2.715 0.580 ;
      RECT 2.575 0.440 2.790 0.580 ;
      RECT 2.575 1.540 2.715 1.680 ;
      RECT 2.575 1.540 2.790 1.680 ;
      RECT 2.650 0.440 2.790 0.580 ;
      RECT 2.650 0.440 2.830 0.580 ;
      RECT 2.650 1.540 2.790 1.680 ;
      RECT 2.650 1.540 2.830 1.680 ;
      RECT 2.690 0.440 2.830 0.580 ;
      RECT 2.690 0.440 2.945 0.580 ;
      RECT 2.690 1.540 2.830 1.680 ;
      RECT 2.690 1.540 2.945 1.680 ;
      RECT 2.805 0.440 2.945 0.580 ;
      RECT 2.805 0.440 3.005 0.580 ;
      RECT 2.805 1.540 2.945 1.680 ;
      RECT 2.805 1.540 3.005 1.680 ;
      RECT 2.865 0.440 3.005 0.580 ;
      RECT 2.865 0.440 3.060 0.580 ;
      RECT 2.865 1.540 3.005 1.680 ;
      RECT 2.865 1.540 3.060 1.680 ;
      RECT 2.920 0.440 3.060 0.580 ;
      RECT 2.920 0.440 3.175 0.580 ;
      RECT 2.920 1.540 3.060 1.680 ;
      RECT 2.920 1.540 3.175 1.680 ;
      RECT 3.035 0.440 3.175 0.580 ;
      RECT 3.035 0.440 3.220 0.580 ;
      RECT 3.035 1.540 3.175 1.680 ;
      RECT 3.035 1.540 3.220 1.680 ;
      RECT 3.080 0.440 3.220 0.580 ;
      RECT 3.080 0.440 3.290 0.580 ;
      RECT 3.080 1.540 3.220 1.680 ;
      RECT 3.080 1.540 3.290 1.680 ;
      RECT 3.150 0.440 3.290 0.580 ;
      RECT 3.150 0.440 3.405 0.580 ;
      RECT 3.150 1.540 3.290 1.680 ;
      RECT 3.150 1.540 3.405 1.680 ;
      RECT 3.190 1.495 3.480 1.725 ;
      RECT 3.265 0.440 3.405 0.580 ;
      RECT 3.265 0.440 3.435 0.580 ;
      RECT 3.265 1.540 3.405 1.680 ;
      RECT 3.265 1.540 3.435 1.680 ;
      RECT 3.295 0.440 3.435 0.580 ;
      RECT 3.295 0.440 3.520 0.580 ;
      RECT 3.295 1.540 3.435 1.680 ;
      RECT 3.295 1.540 3.520 1.680 ;
      RECT 3.305 1.075 3.595 1.305 ;
      RECT 3.380 0.440 3.520 0.580 ;
      RECT 3.380 0.440 3.635 0.580 ;
      RECT 3.380 1.120 3.520 1.260 ;
      RECT 3.380 1.120 3.635 1.260 ;
      RECT 3.380 1.540 3.520 1.680 ;
      RECT 3.380 1.540 3.635 1.680 ;
      RECT 3.495 0.440 3.635 0.580 ;
      RECT 3.495 0.440 3.650 0.580 ;
      RECT 3.495 1.120 3.635 1.260 ;
      RECT 3.495 1.120 3.650 1.260 ;
      RECT 3.495 1.540 3.635 1.680 ;
      RECT 3.495 1.540 3.650 1.680 ;
      RECT 3.510 0.440 3.650 0.580 ;
      RECT 3.510 0.440 3.750 0.580 ;
      RECT 3.510 1.120 3.650 1.260 ;
      RECT 3.510 1.120 3.750 1.260 ;
      RECT 3.510 1.540 3.650 1.680 ;
      RECT 3.510 1.540 3.750 1.680 ;
      RECT 3.610 0.440 3.750 0.580 ;
      RECT 3.610 0.440 3.865 0.580 ;
      RECT 3.610 1.120 3.750 1.260 ;
      RECT 3.610 1.120 3.865 1.260 ;
      RECT 3.610 1.540 3.750 1.680 ;
      RECT 3.610 1.540 3.865 1.680 ;
      RECT 3.725 0.440 3.865 0.580 ;
      RECT 3.725 0.440 3.955 0.580 ;
      RECT 3.725 1.120 3.865 1.260 ;
      RECT 3.725 1.120 3.955 1.260 ;
      RECT 3.725 1.540 3.865 1.680 ;
      RECT 3.725 1.540 3.955 1.680 ;
      RECT 3.815 0.440 3.955 0.580 ;
      RECT 3.815 0.440 3.980 0.580 ;
      RECT 3.815 1.120 3.955 1.260 ;
      RECT 3.815 1.120 3.980 1.260 ;
      RECT 3.815 1.540 3.955 1.680 ;
      RECT 3.815 1.540 3.980 1.680 ;
      RECT 3.840 0.440 3.980 0.580 ;
      RECT 3.840 0.440 4.080 0.580 ;
      RECT 3.840 1.120 3.980 1.260 ;
      RECT 3.840 1.120 4.080 1.260 ;
      RECT 3.840 1.540 3.980 1.680 ;
      RECT 3.840 1.540 4.080 1.680 ;
      RECT 3.940 0.440 4.080 0.580 ;
      RECT 3.940 0.440 4.095 0.580 ;
      RECT 3.940 1.120 4.080 1.260 ;
      RECT 3.940 1.120 4.095 1.260 ;
      RECT 3.940 1.540 4.080 1.680 ;
      RECT 3.940 1.540 4.095 1.680 ;
      RECT 3.955 0.440 4.095 0.580 ;
      RECT 3.955 0.440 4.210 0.580 ;
      RECT 3.955 1.120 4.095 1.260 ;
      RECT 3.955 1.120 4.210 1.260 ;
      RECT 3.955 1.540 4.095 1.680 ;
      RECT 3.955 1.540 4.210 1.680 ;
      RECT 3.995 1.495 4.285 1.725 ;
      RECT 4.070 0.440 4.210 0.580 ;
      RECT 4.070 0.440 4.295 0.580 ;
      RECT 4.070 1.120 4.210 1.260 ;
      RECT 4.070 1.120 4.295 1.260 ;
      RECT 4.070 1.540 4.210 1.680 ;
      RECT 4.155 0.440 4.295 0.580 ;
      RECT 4.155 0.440 4.325 0.580 ;
      RECT 4.155 1.120 4.295 1.260 ;
      RECT 4.155 1.120 4.325 1.260 ;
      RECT 4.185 0.440 4.325 0.580 ;
      RECT 4.185 0.440 4.440 0.580 ;
      RECT 4.185 1.120 4.325 1.260 ;
      RECT 4.185 1.120 4.440 1.260 ;
      RECT 4.225 1.075 4.515 1.305 ;
      RECT 4.300 0.440 4.440 0.580 ;
      RECT 4.300 0.440 4.510 0.580 ;
      RECT 4.300 1.120 4.440 1.260 ;
      RECT 4.370 0.440 4.510 0.580 ;
      RECT 4.370 0.440 4.555 0.580 ;
      RECT 4.415 0.440 4.555 0.580 ;
      RECT 4.415 0.440 4.670 0.580 ;
      RECT 4.530 0.440 4.670 0.580 ;
      RECT 4.530 0.440 4.785 0.580 ;
      RECT 4.645 0.440 4.785 0.580 ;
      RECT 4.645 0.440 4.840 0.580 ;
      RECT 4.700 0.440 4.840 0.580 ;
      RECT 4.700 0.440 4.900 0.580 ;
      RECT 4.760 0.440 4.900 0.580 ;
      RECT 4.760 0.440 4.930 0.580 ;
      RECT 4.790 0.440 4.930 0.580 ;
      RECT 4.790 0.440 5.015 0.580 ;
      RECT 4.875 0.440 5.015 0.580 ;
      RECT 4.875 0.440 5.055 0.580 ;
      RECT 4.915 0.440 5.055 0.580 ;
      RECT 4.915 0.440 5.130 0.580 ;
      RECT 4.990 0.440 5.130 0.580 ;
      RECT 4.990 0.440 5.245 0.580 ;
      RECT 5.055 0.395 5.345 0.625 ;
      RECT 5.105 0.440 5.245 0.580 ;
      RECT 5.105 0.440 5.270 0.580 ;
      RECT 5.130 0.440 5.270 0.580 ;
  END
END skcell7t_c2

END LIBRARY
