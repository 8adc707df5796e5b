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
        RECT 2.445 0.765 2.615 0.935 ;
        RECT 2.445 0.765 2.730 0.935 ;
        RECT 2.560 0.765 2.730 0.935 ;
        RECT 2.560 0.765 2.805 0.935 ;
        RECT 2.635 0.765 2.805 0.935 ;
        RECT 2.635 0.765 2.845 0.935 ;
        RECT 2.675 0.765 2.845 0.935 ;
        RECT 2.675 0.765 2.960 0.935 ;
        RECT 2.790 0.765 2.960 0.935 ;
        RECT 2.790 0.765 3.020 0.935 ;
        RECT 2.850 0.765 3.020 0.935 ;
        RECT 2.850 0.765 3.075 0.935 ;
        RECT 2.905 0.765 3.075 0.935 ;
        RECT 2.905 0.765 3.190 0.935 ;
        RECT 3.020 0.765 3.190 0.935 ;
        RECT 3.020 0.765 3.235 0.935 ;
        RECT 3.065 0.765 3.235 0.935 ;
        RECT 3.065 0.765 3.305 0.935 ;
        RECT 3.135 0.765 3.305 0.935 ;
        RECT 3.135 0.765 3.420 0.935 ;
        RECT 3.250 0.765 3.420 0.935 ;
        RECT 3.250 0.765 3.450 0.935 ;
        RECT 3.280 0.765 3.450 0.935 ;
        RECT 3.280 0.765 3.535 0.935 ;
        RECT 3.365 0.765 3.535 0.935 ;
        RECT 3.365 0.765 3.650 0.935 ;
        RECT 3.480 0.765 3.650 0.935 ;
        RECT 3.480 0.765 3.665 0.935 ;
        RECT 3.495 0.765 3.665 0.935 ;
        RECT 3.495 0.765 3.765 0.935 ;
        RECT 3.595 0.765 3.765 0.935 ;
        RECT 3.595 0.765 3.790 0.935 ;
        RECT 3.620 0.765 3.790 0.935 ;
        RECT 3.620 0.765 3.790 1.185 ;
        RECT 3.620 0.855 3.790 1.185 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.155 0.935 ;
        RECT 1.985 0.765 2.155 1.105 ;
        RECT 1.985 0.935 2.155 1.105 ;
        RECT 1.985 0.935 2.250 1.105 ;
        RECT 2.080 0.855 2.250 1.185 ;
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
        RECT 4.570 -0.085 4.740 0.595 ;
        RECT 4.570 0.265 4.740 0.595 ;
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
        RECT 4.570 1.445 4.740 2.115 ;
        RECT 4.570 1.945 4.740 2.115 ;
        RECT 4.570 1.945 4.740 2.465 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.250 0.765 0.420 0.935 ;
        RECT 0.250 0.765 0.420 1.185 ;
        RECT 0.250 0.765 0.430 0.935 ;
        RECT 0.250 0.855 0.420 1.185 ;
        RECT 0.260 0.765 0.430 0.935 ;
        RECT 0.260 0.765 0.545 0.935 ;
        RECT 0.375 0.765 0.545 0.935 ;
        RECT 0.375 0.765 0.615 0.935 ;
        RECT 0.445 0.765 0.615 0.935 ;
        RECT 0.445 0.765 0.660 0.935 ;
        RECT 0.490 0.765 0.660 0.935 ;
        RECT 0.490 0.765 0.775 0.935 ;
        RECT 0.605 0.345 0.775 0.515 ;
        RECT 0.605 0.345 0.775 0.935 ;
        RECT 0.605 0.345 0.890 0.515 ;
        RECT 0.605 0.765 0.775 0.935 ;
        RECT 0.720 0.345 0.890 0.515 ;
        RECT 0.720 0.345 0.975 0.515 ;
        RECT 0.805 0.345 0.975 0.515 ;
        RECT 0.805 0.345 1.005 0.515 ;
        RECT 0.835 0.345 1.005 0.515 ;
        RECT 0.835 0.345 1.120 0.515 ;
        RECT 0.950 0.345 1.120 0.515 ;
        RECT 0.950 0.345 1.235 0.515 ;
        RECT 1.065 0.345 1.235 0.515 ;
        RECT 1.065 0.345 1.335 0.515 ;
        RECT 1.165 0.345 1.335 0.515 ;
        RECT 1.165 0.345 1.350 0.515 ;
        RECT 1.180 0.345 1.350 0.515 ;
        RECT 1.180 0.345 1.465 0.515 ;
        RECT 1.295 0.345 1.465 0.515 ;
        RECT 1.295 0.345 1.465 0.595 ;
        RECT 4.975 0.345 5.145 0.515 ;
        RECT 4.975 0.345 5.145 0.595 ;
        RECT 4.975 0.345 5.260 0.515 ;
        RECT 5.090 0.345 5.260 0.515 ;
        RECT 5.090 0.345 5.285 0.515 ;
        RECT 5.115 0.265 5.285 0.595 ;
        RECT 5.115 0.265 5.285 0.935 ;
        RECT 5.115 0.765 5.285 0.935 ;
        RECT 5.115 0.765 5.285 1.105 ;
        RECT 5.115 0.935 5.285 1.105 ;
        RECT 5.115 0.935 5.285 1.275 ;
        RECT 5.115 1.105 5.285 1.275 ;
        RECT 5.115 1.105 5.285 1.775 ;
        RECT 5.115 1.445 5.285 1.775 ;
      LAYER met1 ;
        RECT 1.235 0.395 1.525 0.625 ;
        RECT 1.310 0.440 1.450 0.580 ;
        RECT 1.310 0.440 1.565 0.580 ;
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
        RECT 2.435 0.440 2.575 0.580 ;
        RECT 2.435 0.440 2.600 0.580 ;
        RECT 2.460 0.440 2.600 0.580 ;
        RECT 2.460 0.440 2.715 0.580 ;
        RECT 2.575 0.440 2.715 0.580 ;
        RECT 2.575 0.440 2.790 0.580 ;
        RECT 2.650 0.440 2.790 0.580 ;
        RECT 2.650 0.440 2.830 0.580 ;
        RECT 2.690 0.440 2.830 0.580 ;
        RECT 2.690 0.440 2.945 0.580 ;
        RECT 2.805 0.440 2.945 0.580 ;
        RECT 2.805 0.440 3.005 0.580 ;
        RECT 2.865 0.440 3.005 0.580 ;
        RECT 2.865 0.440 3.060 0.580 ;
        RECT 2.920 0.440 3.060 0.580 ;
        RECT 2.920 0.440 3.175 0.580 ;
        RECT 3.035 0.440 3.175 0.580 ;
        RECT 3.035 0.440 3.220 0.580 ;
        RECT 3.080 0.440 3.220 0.580 ;
        RECT 3.080 0.440 3.290 0.580 ;
        RECT 3.150 0.440 3.290 0.580 ;
        RECT 3.150 0.440 3.405 0.580 ;
        RECT 3.265 0.440 3.405 0.580 ;
        RECT 3.265 0.440 3.435 0.580 ;
        RECT 3.295 0.440 3.435 0.580 ;
        RECT 3.295 0.440 3.520 0.580 ;
        RECT 3.380 0.440 3.520 0.580 ;
        RECT 3.380 0.440 3.635 0.580 ;
        RECT 3.495 0.440 3.635 0.580 ;
        RECT 3.495 0.440 3.650 0.580 ;
        RECT 3.510 0.440 3.650 0.580 ;
        RECT 3.510 0.440 3.750 0.580 ;
        RECT 3.610 0.440 3.750 0.580 ;
        RECT 3.610 0.440 3.775 0.580 ;
        RECT 3.635 0.440 3.775 0.580 ;
        RECT 3.635 0.440 3.865 0.580 ;
        RECT 3.725 0.440 3.865 0.580 ;
        RECT 3.725 0.440 3.980 0.580 ;
        RECT 3.840 0.440 3.980 0.580 ;
        RECT 3.840 0.440 4.080 0.580 ;
        RECT 3.940 0.440 4.080 0.580 ;
        RECT 3.940 0.440 4.095 0.580 ;
        RECT 3.955 0.440 4.095 0.580 ;
        RECT 3.955 0.440 4.210 0.580 ;
        RECT 4.070 0.440 4.210 0.580 ;
        RECT 4.070 0.440 4.295 0.580 ;
        RECT 4.155 0.440 4.295 0.580 ;
        RECT 4.155 0.440 4.325 0.580 ;
        RECT 4.185 0.440 4.325 0.580 ;
        RECT 4.185 0.440 4.440 0.580 ;
        RECT 4.300 0.440 4.440 0.580 ;
        RECT 4.300 0.440 4.510 0.580 ;
        RECT 4.370 0.440 4.510 0.580 ;
        RECT 4.370 0.440 4.555 0.580 ;
        RECT 4.415 0.440 4.555 0.580 ;
        RECT 4.415 0.440 4.670 0.580 ;
        RECT 4.530 0.440 4.670 0.580 ;
        RECT 4.530 0.440 4.725 0.580 ;
        RECT 4.585 0.440 4.725 0.580 ;
        RECT 4.585 0.440 4.785 0.580 ;
        RECT 4.645 0.440 4.785 0.580 ;
        RECT 4.645 0.440 4.900 0.580 ;
        RECT 4.760 0.440 4.900 0.580 ;
        RECT 4.760 0.440 4.930 0.580 ;
        RECT 4.790 0.440 4.930 0.580 ;
        RECT 4.790 0.440 5.015 0.580 ;
        RECT 4.875 0.440 5.015 0.580 ;
        RECT 4.875 0.440 5.055 0.580 ;
        RECT 4.915 0.395 5.205 0.625 ;
        RECT 4.915 0.440 5.055 0.580 ;
        RECT 4.915 0.440 5.130 0.580 ;
        RECT 4.990 0.440 5.130 0.580 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 1.640 0.345 1.810 0.515 ;
      RECT 1.640 0.345 1.810 0.935 ;
      RECT 1.640 0.345 1.910 0.515 ;
      RECT 1.640 0.765 1.810 0.935 ;
      RECT 1.640 0.765 1.810 1.105 ;
      RECT 1.640 0.935 1.810 1.105 ;
      RECT 1.640 0.935 1.810 1.275 ;
      RECT 1.640 1.105 1.810 1.275 ;
      RECT 1.640 1.105 1.810 1.695 ;
      RECT 1.640 1.525 1.810 1.695 ;
      RECT 1.640 1.525 1.910 1.695 ;
      RECT 1.740 0.265 1.910 0.595 ;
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
      RECT 2.445 1.445 2.615 1.695 ;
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
      RECT 2.790 1.945 2.960 2.115 ;
      RECT 2.790 1.945 3.020 2.115 ;
      RECT 2.850 0.345 3.020 0.515 ;
      RECT 2.850 0.345 3.075 0.515 ;
      RECT 2.850 1.445 3.020 1.775 ;
      RECT 2.850 1.445 3.020 2.115 ;
      RECT 2.850 1.525 3.075 1.695 ;
      RECT 2.850 1.945 3.020 2.115 ;
      RECT 2.905 0.345 3.075 0.515 ;
      RECT 2.905 0.345 3.190 0.515 ;
      RECT 2.905 1.105 3.075 1.275 ;
      RECT 2.905 1.105 3.075 1.695 ;
      RECT 2.905 1.105 3.190 1.275 ;
      RECT 2.905 1.525 3.075 1.695 ;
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
      RECT 3.250 1.785 3.420 2.115 ;
      RECT 3.250 1.945 3.420 2.115 ;
      RECT 3.250 1.945 3.450 2.115 ;
      RECT 3.280 0.345 3.450 0.515 ;
      RECT 3.280 0.345 3.535 0.515 ;
      RECT 3.280 1.105 3.450 1.275 ;
      RECT 3.280 1.445 3.450 1.775 ;
      RECT 3.280 1.445 3.450 2.115 ;
      RECT 3.280 1.945 3.450 2.115 ;
      RECT 3.365 0.345 3.535 0.515 ;
      RECT 3.365 0.345 3.650 0.515 ;
      RECT 3.480 0.345 3.650 0.515 ;
      RECT 3.480 0.345 3.665 0.515 ;
      RECT 3.495 0.345 3.665 0.515 ;
      RECT 3.495 0.345 3.765 0.515 ;
      RECT 3.595 0.345 3.765 0.515 ;
      RECT 3.595 0.345 3.790 0.515 ;
      RECT 3.620 0.345 3.790 0.515 ;
      RECT 3.620 0.345 3.880 0.515 ;
      RECT 3.710 0.345 3.880 0.515 ;
      RECT 3.710 0.345 3.995 0.515 ;
      RECT 3.825 0.345 3.995 0.515 ;
      RECT 3.825 0.345 4.095 0.515 ;
      RECT 3.925 0.345 4.095 0.515 ;
      RECT 3.925 0.345 4.110 0.515 ;
      RECT 3.940 0.345 4.110 0.515 ;
      RECT 3.940 0.345 4.225 0.515 ;
      RECT 4.055 0.345 4.225 0.515 ;
      RECT 4.055 0.345 4.310 0.515 ;
      RECT 4.055 1.105 4.225 1.275 ;
      RECT 4.055 1.105 4.310 1.275 ;
      RECT 4.055 1.785 4.225 2.115 ;
      RECT 4.055 1.945 4.225 2.115 ;
      RECT 4.055 1.945 4.310 2.115 ;
      RECT 4.140 0.265 4.310 0.595 ;
      RECT 4.140 1.105 4.310 1.275 ;
      RECT 4.140 1.105 4.340 1.275 ;
      RECT 4.140 1.445 4.310 1.775 ;
      RECT 4.140 1.445 4.310 2.115 ;
      RECT 4.140 1.945 4.310 2.115 ;
      RECT 4.170 1.105 4.340 1.275 ;
      RECT 4.170 1.105 4.455 1.275 ;
      RECT 4.285 1.105 4.455 1.275 ;
      RECT 4.285 1.105 4.525 1.275 ;
      RECT 4.355 1.105 4.525 1.275 ;
      RECT 4.355 1.105 4.570 1.275 ;
      RECT 4.400 1.105 4.570 1.275 ;
      RECT 4.400 1.105 4.685 1.275 ;
      RECT 4.515 1.105 4.685 1.275 ;
      RECT 4.515 1.105 4.740 1.275 ;
      RECT 4.570 1.105 4.740 1.275 ;
      RECT 4.570 1.105 4.800 1.275 ;
      RECT 4.630 1.105 4.800 1.275 ;
      RECT 4.630 1.105 4.915 1.275 ;
      RECT 4.745 1.105 4.915 1.275 ;
      RECT 4.745 1.105 4.945 1.275 ;
      RECT 4.775 0.855 4.945 1.185 ;
      RECT 4.775 0.855 4.945 1.275 ;
      RECT 4.775 1.105 4.945 1.275 ;
    LAYER met1 ;
      RECT 2.385 1.415 2.675 1.645 ;
      RECT 2.460 1.460 2.600 1.600 ;
      RECT 2.460 1.460 2.715 1.600 ;
      RECT 2.575 1.460 2.715 1.600 ;
      RECT 2.575 1.460 2.790 1.600 ;
      RECT 2.650 1.460 2.790 1.600 ;
      RECT 2.650 1.460 2.830 1.600 ;
      RECT 2.690 1.460 2.830 1.600 ;
      RECT 2.690 1.460 2.945 1.600 ;
      RECT 2.805 1.460 2.945 1.600 ;
      RECT 2.805 1.460 3.005 1.600 ;
      RECT 2.865 1.460 3.005 1.600 ;
      RECT 2.865 1.460 3.060 1.600 ;
      RECT 2.920 1.460 3.060 1.600 ;
      RECT 2.920 1.460 3.175 1.600 ;
      RECT 3.035 1.460 3.175 1.600 ;
      RECT 3.035 1.460 3.220 1.600 ;
      RECT 3.080 1.460 3.220 1.600 ;
      RECT 3.080 1.460 3.290 1.600 ;
      RECT 3.150 1.460 3.290 1.600 ;
      RECT 3.150 1.460 3.405 1.600 ;
      RECT 3.190 1.755 3.480 1.985 ;
      RECT 3.220 1.075 3.510 1.305 ;
      RECT 3.265 1.460 3.405 1.600 ;
      RECT 3.265 1.460 3.405 1.940 ;
      RECT 3.265 1.800 3.405 1.940 ;
      RECT 3.265 1.800 3.435 1.940 ;
      RECT 3.295 1.120 3.435 1.260 ;
      RECT 3.295 1.120 3.520 1.260 ;
      RECT 3.295 1.800 3.435 1.940 ;
      RECT 3.295 1.800 3.520 1.940 ;
      RECT 3.380 1.120 3.520 1.260 ;
      RECT 3.380 1.120 3.635 1.260 ;
      RECT 3.380 1.800 3.520 1.940 ;
      RECT 3.380 1.800 3.635 1.940 ;
      RECT 3.495 1.120 3.635 1.260 ;
      RECT 3.495 1.120 3.650 1.260 ;
      RECT 3.495 1.800 3.635 1.940 ;
      RECT 3.495 1.800 3.650 1.940 ;
      RECT 3.510 1.120 3.650 1.260 ;
      RECT 3.510 1.120 3.750 1.260 ;
      RECT 3.510 1.800 3.650 1.940 ;
      RECT 3.510 1.800 3.750 1.940 ;
      RECT 3.610 1.120 3.750 1.260 ;
      RECT 3.610 1.120 3.775 1.260 ;
      RECT 3.610 1.800 3.750 1.940 ;
      RECT 3.610 1.800 3.775 1.940 ;
      RECT 3.635 1.120 3.775 1.260 ;
      RECT 3.635 1.120 3.865 1.260 ;
      RECT 3.635 1.800 3.775 1.940 ;
      RECT 3.635 1.800 3.865 1.940 ;
      RECT 3.725 1.120 3.865 1.260 ;
      RECT 3.725 1.120 3.980 1.260 ;
      RECT 3.725 1.800 3.865 1.940 ;
      RECT 3.725 1.800 3.980 1.940 ;
      RECT 3.840 1.120 3.980 1.260 ;
      RECT 3.840 1.120 4.080 1.260 ;
      RECT 3.840 1.800 3.980 1.940 ;
      RECT 3.840 1.800 4.080 1.940 ;
      RECT 3.940 1.120 4.080 1.260 ;
      RECT 3.940 1.120 4.095 1.260 ;
      RECT 3.940 1.800 4.080 1.940 ;
      RECT 3.940 1.800 4.095 1.940 ;
      RECT 3.955 1.120 4.095 1.260 ;
      RECT 3.955 1.120 4.210 1.260 ;
      RECT 3.955 1.800 4.095 1.940 ;
      RECT 3.955 1.800 4.210 1.940 ;
      RECT 3.995 1.075 4.285 1.305 ;
      RECT 3.995 1.755 4.285 1.985 ;
      RECT 4.070 1.120 4.210 1.260 ;
      RECT 4.070 1.800 4.210 1.940 ;
  END
END skcell7t_c2

END LIBRARY
