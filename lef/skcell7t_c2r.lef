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
  SIZE 5.980 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 0.935 ;
        RECT 0.145 0.765 0.315 1.105 ;
        RECT 0.145 0.935 0.315 1.105 ;
        RECT 0.145 0.935 0.345 1.105 ;
        RECT 0.175 0.935 0.345 1.105 ;
        RECT 0.175 0.935 0.365 1.105 ;
        RECT 0.195 0.855 0.365 1.185 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.805 0.855 1.975 1.185 ;
        RECT 1.805 0.935 2.040 1.105 ;
        RECT 1.870 0.935 2.040 1.105 ;
        RECT 1.870 0.935 2.065 1.105 ;
        RECT 1.895 0.935 2.065 1.105 ;
        RECT 1.895 0.935 2.065 1.275 ;
        RECT 1.895 1.105 2.065 1.275 ;
        RECT 4.865 0.855 5.035 1.185 ;
        RECT 4.865 0.855 5.035 1.275 ;
        RECT 4.865 1.105 5.035 1.275 ;
        RECT 4.865 1.105 5.145 1.275 ;
        RECT 4.975 1.105 5.145 1.275 ;
        RECT 4.975 1.105 5.260 1.275 ;
        RECT 5.090 1.105 5.260 1.275 ;
        RECT 5.090 1.105 5.375 1.275 ;
        RECT 5.205 1.105 5.375 1.275 ;
        RECT 5.205 1.105 5.490 1.275 ;
        RECT 5.320 1.105 5.490 1.275 ;
        RECT 5.320 1.105 5.590 1.275 ;
        RECT 5.420 1.105 5.590 1.275 ;
        RECT 5.420 1.105 5.605 1.275 ;
        RECT 5.435 1.105 5.605 1.275 ;
        RECT 5.435 1.105 5.720 1.275 ;
        RECT 5.550 1.105 5.720 1.275 ;
        RECT 5.550 1.105 5.805 1.275 ;
        RECT 5.635 1.105 5.805 1.275 ;
        RECT 5.635 1.105 5.835 1.275 ;
        RECT 5.665 1.105 5.835 1.275 ;
      LAYER met1 ;
        RECT 1.835 1.075 2.125 1.305 ;
        RECT 1.910 1.120 2.050 1.260 ;
        RECT 1.910 1.120 2.050 1.600 ;
        RECT 1.910 1.460 2.050 1.600 ;
        RECT 1.910 1.460 2.050 1.940 ;
        RECT 1.910 1.800 2.050 1.940 ;
        RECT 1.910 1.800 2.140 1.940 ;
        RECT 2.000 1.800 2.140 1.940 ;
        RECT 2.000 1.800 2.255 1.940 ;
        RECT 2.115 1.800 2.255 1.940 ;
        RECT 2.115 1.800 2.370 1.940 ;
        RECT 2.230 1.800 2.370 1.940 ;
        RECT 2.230 1.800 2.380 1.940 ;
        RECT 2.240 1.800 2.380 1.940 ;
        RECT 2.240 1.800 2.440 1.940 ;
        RECT 2.300 1.800 2.440 1.940 ;
        RECT 2.300 1.800 2.485 1.940 ;
        RECT 2.345 1.800 2.485 1.940 ;
        RECT 2.345 1.800 2.600 1.940 ;
        RECT 2.460 1.800 2.600 1.940 ;
        RECT 2.460 1.800 2.715 1.940 ;
        RECT 2.575 1.800 2.715 1.940 ;
        RECT 2.575 1.800 2.740 1.940 ;
        RECT 2.600 1.800 2.740 1.940 ;
        RECT 2.600 1.800 2.830 1.940 ;
        RECT 2.690 1.800 2.830 1.940 ;
        RECT 2.690 1.800 2.945 1.940 ;
        RECT 2.805 1.800 2.945 1.940 ;
        RECT 2.805 1.800 2.955 1.940 ;
        RECT 2.815 1.800 2.955 1.940 ;
        RECT 2.815 1.800 3.060 1.940 ;
        RECT 2.920 1.800 3.060 1.940 ;
        RECT 2.920 1.800 3.100 1.940 ;
        RECT 2.960 1.800 3.100 1.940 ;
        RECT 2.960 1.800 3.175 1.940 ;
        RECT 3.035 1.800 3.175 1.940 ;
        RECT 3.035 1.800 3.290 1.940 ;
        RECT 3.150 1.800 3.290 1.940 ;
        RECT 3.150 1.800 3.405 1.940 ;
        RECT 3.265 1.800 3.405 1.940 ;
        RECT 3.265 1.800 3.460 1.940 ;
        RECT 3.320 1.800 3.460 1.940 ;
        RECT 3.320 1.800 3.520 1.940 ;
        RECT 3.380 1.800 3.520 1.940 ;
        RECT 3.380 1.800 3.635 1.940 ;
        RECT 3.495 1.800 3.635 1.940 ;
        RECT 3.495 1.800 3.675 1.940 ;
        RECT 3.535 1.800 3.675 1.940 ;
        RECT 3.535 1.800 3.720 1.940 ;
        RECT 3.580 1.800 3.720 1.940 ;
        RECT 3.580 1.800 3.750 1.940 ;
        RECT 3.610 1.800 3.750 1.940 ;
        RECT 3.610 1.800 3.865 1.940 ;
        RECT 3.725 1.800 3.865 1.940 ;
        RECT 3.725 1.800 3.935 1.940 ;
        RECT 3.795 1.800 3.935 1.940 ;
        RECT 3.795 1.800 3.980 1.940 ;
        RECT 3.840 1.800 3.980 1.940 ;
        RECT 3.840 1.800 4.060 1.940 ;
        RECT 3.920 1.800 4.060 1.940 ;
        RECT 3.920 1.800 4.095 1.940 ;
        RECT 3.955 1.800 4.095 1.940 ;
        RECT 3.955 1.800 4.150 1.940 ;
        RECT 4.010 1.800 4.150 1.940 ;
        RECT 4.010 1.800 4.210 1.940 ;
        RECT 4.070 1.800 4.210 1.940 ;
        RECT 4.070 1.800 4.325 1.940 ;
        RECT 4.185 1.800 4.325 1.940 ;
        RECT 4.185 1.800 4.440 1.940 ;
        RECT 4.300 1.800 4.440 1.940 ;
        RECT 4.300 1.800 4.480 1.940 ;
        RECT 4.340 1.800 4.480 1.940 ;
        RECT 4.340 1.800 4.540 1.940 ;
        RECT 4.400 1.800 4.540 1.940 ;
        RECT 4.400 1.800 4.555 1.940 ;
        RECT 4.415 1.800 4.555 1.940 ;
        RECT 4.415 1.800 4.670 1.940 ;
        RECT 4.530 1.800 4.670 1.940 ;
        RECT 4.530 1.800 4.695 1.940 ;
        RECT 4.555 1.800 4.695 1.940 ;
        RECT 4.555 1.800 4.785 1.940 ;
        RECT 4.645 1.800 4.785 1.940 ;
        RECT 4.645 1.800 4.900 1.940 ;
        RECT 4.760 1.800 4.900 1.940 ;
        RECT 4.760 1.800 4.960 1.940 ;
        RECT 4.820 1.800 4.960 1.940 ;
        RECT 4.820 1.800 5.015 1.940 ;
        RECT 4.875 1.800 5.015 1.940 ;
        RECT 4.875 1.800 5.020 1.940 ;
        RECT 4.880 1.800 5.020 1.940 ;
        RECT 4.880 1.800 5.130 1.940 ;
        RECT 4.990 1.800 5.130 1.940 ;
        RECT 4.990 1.800 5.245 1.940 ;
        RECT 5.105 1.800 5.245 1.940 ;
        RECT 5.105 1.800 5.360 1.940 ;
        RECT 5.220 1.800 5.360 1.940 ;
        RECT 5.220 1.800 5.475 1.940 ;
        RECT 5.335 1.800 5.475 1.940 ;
        RECT 5.335 1.800 5.575 1.940 ;
        RECT 5.360 1.075 5.650 1.305 ;
        RECT 5.435 1.120 5.575 1.260 ;
        RECT 5.435 1.120 5.575 1.600 ;
        RECT 5.435 1.460 5.575 1.600 ;
        RECT 5.435 1.460 5.575 1.940 ;
        RECT 5.435 1.800 5.575 1.940 ;
    END
  END B
  PIN RESET
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.765 4.455 0.935 ;
        RECT 4.285 0.765 4.455 1.105 ;
        RECT 4.285 0.935 4.455 1.105 ;
        RECT 4.285 0.935 4.495 1.105 ;
        RECT 4.325 0.935 4.495 1.105 ;
        RECT 4.325 0.935 4.555 1.105 ;
        RECT 4.385 0.855 4.555 1.185 ;
    END
  END RESET
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 1.035 -0.085 1.205 0.085 ;
        RECT 1.035 -0.085 1.205 0.595 ;
        RECT 1.035 0.265 1.205 0.595 ;
        RECT 3.520 -0.085 3.690 0.595 ;
        RECT 3.520 0.265 3.690 0.595 ;
        RECT 4.540 -0.085 4.710 0.595 ;
        RECT 4.540 0.265 4.710 0.595 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.120 5.980 0.120 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.120 6.170 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 5.980 2.620 ;
      LAYER li1 ;
        RECT 0.000 2.295 5.980 2.465 ;
        RECT 1.895 1.445 2.065 2.115 ;
        RECT 1.895 1.945 2.065 2.115 ;
        RECT 1.895 1.945 2.065 2.465 ;
        RECT 1.895 2.295 2.065 2.465 ;
        RECT 4.540 1.445 4.710 2.115 ;
        RECT 4.540 1.945 4.710 2.115 ;
        RECT 4.540 1.945 4.710 2.465 ;
        RECT 5.635 1.445 5.805 2.115 ;
        RECT 5.635 1.945 5.805 2.115 ;
        RECT 5.635 1.945 5.805 2.465 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.285 0.855 2.455 1.185 ;
        RECT 2.285 0.855 2.455 1.275 ;
        RECT 2.285 1.105 2.455 1.275 ;
        RECT 2.285 1.105 2.455 1.695 ;
        RECT 2.285 1.105 2.500 1.275 ;
        RECT 2.285 1.525 2.455 1.695 ;
        RECT 2.285 1.525 2.455 2.115 ;
        RECT 2.285 1.945 2.455 2.115 ;
        RECT 2.285 1.945 2.500 2.115 ;
        RECT 2.330 1.105 2.500 1.275 ;
        RECT 2.330 1.105 2.615 1.275 ;
        RECT 2.330 1.945 2.500 2.115 ;
        RECT 2.330 1.945 2.615 2.115 ;
        RECT 2.445 1.105 2.615 1.275 ;
        RECT 2.445 1.945 2.615 2.115 ;
        RECT 2.445 1.945 2.730 2.115 ;
        RECT 2.560 1.945 2.730 2.115 ;
        RECT 2.560 1.945 2.755 2.115 ;
        RECT 2.585 1.945 2.755 2.115 ;
        RECT 2.585 1.945 2.845 2.115 ;
        RECT 2.675 1.945 2.845 2.115 ;
        RECT 2.675 1.945 2.960 2.115 ;
        RECT 2.790 1.945 2.960 2.115 ;
        RECT 2.790 1.945 2.970 2.115 ;
        RECT 2.800 1.945 2.970 2.115 ;
        RECT 2.800 1.945 3.075 2.115 ;
        RECT 2.905 1.945 3.075 2.115 ;
        RECT 2.905 1.945 3.115 2.115 ;
        RECT 2.945 1.945 3.115 2.115 ;
        RECT 2.945 1.945 3.190 2.115 ;
        RECT 3.020 1.945 3.190 2.115 ;
        RECT 3.020 1.945 3.305 2.115 ;
        RECT 3.135 1.945 3.305 2.115 ;
        RECT 3.135 1.945 3.420 2.115 ;
        RECT 3.250 1.525 3.420 1.695 ;
        RECT 3.250 1.525 3.420 2.115 ;
        RECT 3.250 1.525 3.475 1.695 ;
        RECT 3.250 1.945 3.420 2.115 ;
        RECT 3.305 1.525 3.475 1.695 ;
        RECT 3.305 1.525 3.535 1.695 ;
        RECT 3.365 1.525 3.535 1.695 ;
        RECT 3.365 1.525 3.650 1.695 ;
        RECT 3.420 1.695 3.565 1.775 ;
        RECT 3.480 1.525 3.650 1.695 ;
        RECT 3.480 1.525 3.690 1.695 ;
        RECT 3.520 1.105 3.690 1.275 ;
        RECT 3.520 1.105 3.690 1.695 ;
        RECT 3.520 1.525 3.690 1.695 ;
        RECT 3.520 1.525 3.735 1.695 ;
        RECT 3.565 1.445 3.735 1.775 ;
        RECT 3.905 0.345 4.075 0.515 ;
        RECT 3.905 0.345 4.075 0.595 ;
        RECT 3.905 0.345 4.110 0.515 ;
        RECT 3.940 0.345 4.110 0.515 ;
        RECT 3.940 0.345 4.165 0.515 ;
        RECT 3.995 0.265 4.165 0.595 ;
      LAYER met1 ;
        RECT 3.460 1.075 3.750 1.305 ;
        RECT 3.535 0.440 3.675 0.580 ;
        RECT 3.535 0.440 3.675 0.920 ;
        RECT 3.535 0.440 3.720 0.580 ;
        RECT 3.535 0.780 3.675 0.920 ;
        RECT 3.535 0.780 3.675 1.260 ;
        RECT 3.535 1.120 3.675 1.260 ;
        RECT 3.580 0.440 3.720 0.580 ;
        RECT 3.580 0.440 3.750 0.580 ;
        RECT 3.610 0.440 3.750 0.580 ;
        RECT 3.610 0.440 3.865 0.580 ;
        RECT 3.725 0.440 3.865 0.580 ;
        RECT 3.725 0.440 3.935 0.580 ;
        RECT 3.795 0.440 3.935 0.580 ;
        RECT 3.795 0.440 3.980 0.580 ;
        RECT 3.840 0.440 3.980 0.580 ;
        RECT 3.840 0.440 4.060 0.580 ;
        RECT 3.845 0.395 4.135 0.625 ;
        RECT 3.920 0.440 4.060 0.580 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.175 1.445 0.345 1.775 ;
      RECT 0.175 1.445 0.345 2.115 ;
      RECT 0.175 1.945 0.345 2.115 ;
      RECT 0.175 1.945 0.365 2.115 ;
      RECT 0.195 1.945 0.365 2.115 ;
      RECT 0.195 1.945 0.430 2.115 ;
      RECT 0.260 1.945 0.430 2.115 ;
      RECT 0.260 1.945 0.545 2.115 ;
      RECT 0.375 1.945 0.545 2.115 ;
      RECT 0.375 1.945 0.560 2.115 ;
      RECT 0.390 1.945 0.560 2.115 ;
      RECT 0.390 1.945 0.660 2.115 ;
      RECT 0.490 1.945 0.660 2.115 ;
      RECT 0.490 1.945 0.775 2.115 ;
      RECT 0.605 1.445 0.775 1.775 ;
      RECT 0.605 1.945 0.775 2.115 ;
      RECT 0.605 1.945 0.890 2.115 ;
      RECT 0.720 1.945 0.890 2.115 ;
      RECT 0.720 1.945 0.990 2.115 ;
      RECT 0.820 1.945 0.990 2.115 ;
      RECT 0.820 1.945 1.005 2.115 ;
      RECT 0.835 1.945 1.005 2.115 ;
      RECT 0.835 1.945 1.120 2.115 ;
      RECT 0.950 1.525 1.120 1.695 ;
      RECT 0.950 1.525 1.120 2.115 ;
      RECT 0.950 1.525 1.205 1.695 ;
      RECT 0.950 1.945 1.120 2.115 ;
      RECT 1.035 0.765 1.205 0.935 ;
      RECT 1.035 0.765 1.205 1.105 ;
      RECT 1.035 0.765 1.235 0.935 ;
      RECT 1.035 0.935 1.205 1.105 ;
      RECT 1.035 0.935 1.205 1.275 ;
      RECT 1.035 1.105 1.205 1.275 ;
      RECT 1.035 1.105 1.205 1.775 ;
      RECT 1.035 1.445 1.205 1.775 ;
      RECT 1.065 0.765 1.235 0.935 ;
      RECT 1.065 0.765 1.350 0.935 ;
      RECT 1.180 0.765 1.350 0.935 ;
      RECT 1.180 0.765 1.420 0.935 ;
      RECT 1.250 0.765 1.420 0.935 ;
      RECT 1.250 0.765 1.465 0.935 ;
      RECT 1.295 0.765 1.465 0.935 ;
      RECT 1.295 0.765 1.580 0.935 ;
      RECT 1.410 0.345 1.580 0.515 ;
      RECT 1.410 0.345 1.580 0.935 ;
      RECT 1.410 0.345 1.635 0.515 ;
      RECT 1.410 0.765 1.580 0.935 ;
      RECT 1.410 1.445 1.580 1.695 ;
      RECT 1.410 1.525 1.580 1.695 ;
      RECT 1.410 1.525 1.635 1.695 ;
      RECT 1.465 0.345 1.635 0.515 ;
      RECT 1.465 0.345 1.695 0.515 ;
      RECT 1.465 1.445 1.635 1.775 ;
      RECT 1.525 0.345 1.695 0.515 ;
      RECT 1.525 0.345 1.810 0.515 ;
      RECT 1.640 0.345 1.810 0.515 ;
      RECT 1.640 0.345 1.850 0.515 ;
      RECT 1.680 0.345 1.850 0.515 ;
      RECT 1.680 0.345 1.925 0.515 ;
      RECT 1.755 0.345 1.925 0.515 ;
      RECT 1.755 0.345 1.975 0.515 ;
      RECT 1.805 0.345 1.975 0.515 ;
      RECT 1.805 0.345 2.040 0.515 ;
      RECT 1.870 0.345 2.040 0.515 ;
      RECT 1.870 0.345 2.065 0.515 ;
      RECT 1.895 0.265 2.065 0.595 ;
      RECT 1.895 0.345 2.155 0.515 ;
      RECT 1.985 0.345 2.155 0.515 ;
      RECT 1.985 0.345 2.270 0.515 ;
      RECT 2.100 0.345 2.270 0.515 ;
      RECT 2.100 0.345 2.385 0.515 ;
      RECT 2.215 0.345 2.385 0.515 ;
      RECT 2.215 0.345 2.395 0.515 ;
      RECT 2.225 0.345 2.395 0.515 ;
      RECT 2.225 0.345 2.455 0.515 ;
      RECT 2.285 0.345 2.455 0.515 ;
      RECT 2.285 0.345 2.500 0.515 ;
      RECT 2.330 0.345 2.500 0.515 ;
      RECT 2.330 0.345 2.615 0.515 ;
      RECT 2.445 0.345 2.615 0.515 ;
      RECT 2.445 0.345 2.730 0.515 ;
      RECT 2.560 0.345 2.730 0.515 ;
      RECT 2.560 0.345 2.755 0.515 ;
      RECT 2.585 0.345 2.755 0.515 ;
      RECT 2.585 0.345 2.845 0.515 ;
      RECT 2.675 0.345 2.845 0.515 ;
      RECT 2.675 0.345 2.960 0.515 ;
      RECT 2.790 0.345 2.960 0.515 ;
      RECT 2.790 0.345 2.970 0.515 ;
      RECT 2.800 0.345 2.970 0.515 ;
      RECT 2.800 0.345 2.970 0.935 ;
      RECT 2.800 0.765 2.970 0.935 ;
      RECT 2.800 0.765 2.970 1.105 ;
      RECT 2.800 0.765 3.075 0.935 ;
      RECT 2.800 0.935 2.970 1.105 ;
      RECT 2.800 0.935 2.970 1.275 ;
      RECT 2.800 1.105 2.970 1.275 ;
      RECT 2.800 1.105 2.970 1.775 ;
      RECT 2.800 1.445 2.970 1.775 ;
      RECT 2.905 0.765 3.075 0.935 ;
      RECT 2.905 0.765 3.115 0.935 ;
      RECT 2.945 0.765 3.115 0.935 ;
      RECT 2.945 0.765 3.190 0.935 ;
      RECT 3.020 0.765 3.190 0.935 ;
      RECT 3.020 0.765 3.305 0.935 ;
      RECT 3.135 0.765 3.305 0.935 ;
      RECT 3.135 0.765 3.420 0.935 ;
      RECT 3.250 0.765 3.420 0.935 ;
      RECT 3.250 0.765 3.475 0.935 ;
      RECT 3.305 0.765 3.475 0.935 ;
      RECT 3.305 0.765 3.535 0.935 ;
      RECT 3.365 0.765 3.535 0.935 ;
      RECT 3.365 0.765 3.650 0.935 ;
      RECT 3.480 0.765 3.650 0.935 ;
      RECT 3.480 0.765 3.690 0.935 ;
      RECT 3.520 0.765 3.690 0.935 ;
      RECT 3.520 0.765 3.735 0.935 ;
      RECT 3.565 0.765 3.735 0.935 ;
      RECT 3.565 0.765 3.765 0.935 ;
      RECT 3.595 0.765 3.765 0.935 ;
      RECT 3.595 0.765 3.880 0.935 ;
      RECT 3.710 0.765 3.880 0.935 ;
      RECT 3.710 0.765 3.950 0.935 ;
      RECT 3.780 0.765 3.950 0.935 ;
      RECT 3.780 0.765 3.995 0.935 ;
      RECT 3.825 0.765 3.995 0.935 ;
      RECT 3.825 0.765 4.075 0.935 ;
      RECT 3.905 0.765 4.075 0.935 ;
      RECT 3.905 0.765 4.075 1.185 ;
      RECT 3.905 0.855 4.075 1.185 ;
      RECT 4.975 1.445 5.145 1.695 ;
      RECT 4.975 1.525 5.145 1.695 ;
      RECT 4.975 1.525 5.260 1.695 ;
      RECT 5.090 1.525 5.260 1.695 ;
      RECT 5.090 1.525 5.375 1.695 ;
      RECT 5.145 1.445 5.205 1.525 ;
      RECT 5.205 1.445 5.375 1.775 ;
    LAYER met1 ;
      RECT 0.545 1.415 0.835 1.645 ;
      RECT 0.620 1.460 0.760 1.600 ;
      RECT 0.620 1.460 0.875 1.600 ;
      RECT 0.735 1.460 0.875 1.600 ;
      RECT 0.735 1.460 0.975 1.600 ;
      RECT 0.835 1.460 0.975 1.600 ;
      RECT 0.835 1.460 0.990 1.600 ;
      RECT 0.850 1.460 0.990 1.600 ;
      RECT 0.850 1.460 1.105 1.600 ;
      RECT 0.965 1.460 1.105 1.600 ;
      RECT 0.965 1.460 1.190 1.600 ;
      RECT 1.050 1.460 1.190 1.600 ;
      RECT 1.050 1.460 1.220 1.600 ;
      RECT 1.080 1.460 1.220 1.600 ;
      RECT 1.080 1.460 1.335 1.600 ;
      RECT 1.195 1.460 1.335 1.600 ;
      RECT 1.195 1.460 1.405 1.600 ;
      RECT 1.265 1.460 1.405 1.600 ;
      RECT 1.265 1.460 1.450 1.600 ;
      RECT 1.310 1.460 1.450 1.600 ;
      RECT 1.310 1.460 1.565 1.600 ;
      RECT 1.350 1.415 1.640 1.645 ;
      RECT 1.425 1.460 1.565 1.600 ;
      RECT 1.425 1.460 1.620 1.600 ;
      RECT 1.480 1.460 1.620 1.600 ;
      RECT 1.480 1.460 1.680 1.600 ;
      RECT 1.540 0.780 1.680 0.920 ;
      RECT 1.540 0.780 1.680 1.260 ;
      RECT 1.540 0.780 1.795 0.920 ;
      RECT 1.540 1.120 1.680 1.260 ;
      RECT 1.540 1.120 1.680 1.600 ;
      RECT 1.540 1.460 1.680 1.600 ;
      RECT 1.655 0.780 1.795 0.920 ;
      RECT 1.655 0.780 1.835 0.920 ;
      RECT 1.695 0.780 1.835 0.920 ;
      RECT 1.695 0.780 1.910 0.920 ;
      RECT 1.770 0.780 1.910 0.920 ;
      RECT 1.770 0.780 1.960 0.920 ;
      RECT 1.820 0.780 1.960 0.920 ;
      RECT 1.820 0.780 2.025 0.920 ;
      RECT 1.885 0.780 2.025 0.920 ;
      RECT 1.885 0.780 2.050 0.920 ;
      RECT 1.910 0.780 2.050 0.920 ;
      RECT 1.910 0.780 2.140 0.920 ;
      RECT 2.000 0.780 2.140 0.920 ;
      RECT 2.000 0.780 2.255 0.920 ;
      RECT 2.115 0.780 2.255 0.920 ;
      RECT 2.115 0.780 2.370 0.920 ;
      RECT 2.230 0.780 2.370 0.920 ;
      RECT 2.230 0.780 2.380 0.920 ;
      RECT 2.240 0.780 2.380 0.920 ;
      RECT 2.240 0.780 2.440 0.920 ;
      RECT 2.300 0.780 2.440 0.920 ;
      RECT 2.300 0.780 2.485 0.920 ;
      RECT 2.345 0.780 2.485 0.920 ;
      RECT 2.345 0.780 2.600 0.920 ;
      RECT 2.460 0.780 2.600 0.920 ;
      RECT 2.460 0.780 2.715 0.920 ;
      RECT 2.575 0.780 2.715 0.920 ;
      RECT 2.575 0.780 2.740 0.920 ;
      RECT 2.600 0.780 2.740 0.920 ;
      RECT 2.600 0.780 2.830 0.920 ;
      RECT 2.690 0.780 2.830 0.920 ;
      RECT 2.690 0.780 2.945 0.920 ;
      RECT 2.805 0.780 2.945 0.920 ;
      RECT 2.805 0.780 2.955 0.920 ;
      RECT 2.815 0.780 2.955 0.920 ;
      RECT 2.815 0.780 3.060 0.920 ;
      RECT 2.920 0.780 3.060 0.920 ;
      RECT 2.920 0.780 3.100 0.920 ;
      RECT 2.960 0.780 3.100 0.920 ;
      RECT 2.960 0.780 3.175 0.920 ;
      RECT 3.035 0.780 3.175 0.920 ;
      RECT 3.035 0.780 3.290 0.920 ;
      RECT 3.150 0.780 3.290 0.920 ;
      RECT 3.150 0.780 3.290 1.260 ;
      RECT 3.150 1.120 3.290 1.260 ;
      RECT 3.150 1.120 3.290 1.600 ;
      RECT 3.150 1.460 3.290 1.600 ;
      RECT 3.150 1.460 3.405 1.600 ;
      RECT 3.265 1.460 3.405 1.600 ;
      RECT 3.265 1.460 3.460 1.600 ;
      RECT 3.320 1.460 3.460 1.600 ;
      RECT 3.320 1.460 3.520 1.600 ;
      RECT 3.380 1.460 3.520 1.600 ;
      RECT 3.380 1.460 3.635 1.600 ;
      RECT 3.495 1.460 3.635 1.600 ;
      RECT 3.495 1.460 3.675 1.600 ;
      RECT 3.535 1.460 3.675 1.600 ;
      RECT 3.535 1.460 3.720 1.600 ;
      RECT 3.580 1.460 3.720 1.600 ;
      RECT 3.580 1.460 3.750 1.600 ;
      RECT 3.610 1.460 3.750 1.600 ;
      RECT 3.610 1.460 3.865 1.600 ;
      RECT 3.725 1.460 3.865 1.600 ;
      RECT 3.725 1.460 3.935 1.600 ;
      RECT 3.795 1.460 3.935 1.600 ;
      RECT 3.795 1.460 3.980 1.600 ;
      RECT 3.840 1.460 3.980 1.600 ;
      RECT 3.840 1.460 4.060 1.600 ;
      RECT 3.920 1.460 4.060 1.600 ;
      RECT 3.920 1.460 4.095 1.600 ;
      RECT 3.955 1.460 4.095 1.600 ;
      RECT 3.955 1.460 4.150 1.600 ;
      RECT 4.010 1.460 4.150 1.600 ;
      RECT 4.010 1.460 4.210 1.600 ;
      RECT 4.070 1.460 4.210 1.600 ;
      RECT 4.070 1.460 4.325 1.600 ;
      RECT 4.185 1.460 4.325 1.600 ;
      RECT 4.185 1.460 4.440 1.600 ;
      RECT 4.300 1.460 4.440 1.600 ;
      RECT 4.300 1.460 4.480 1.600 ;
      RECT 4.340 1.460 4.480 1.600 ;
      RECT 4.340 1.460 4.540 1.600 ;
      RECT 4.400 1.460 4.540 1.600 ;
      RECT 4.400 1.460 4.555 1.600 ;
      RECT 4.415 1.460 4.555 1.600 ;
      RECT 4.415 1.460 4.670 1.600 ;
      RECT 4.530 1.460 4.670 1.600 ;
      RECT 4.530 1.460 4.695 1.600 ;
      RECT 4.555 1.460 4.695 1.600 ;
      RECT 4.555 1.460 4.785 1.600 ;
      RECT 4.645 1.460 4.785 1.600 ;
      RECT 4.645 1.460 4.900 1.600 ;
      RECT 4.760 1.460 4.900 1.600 ;
      RECT 4.760 1.460 4.960 1.600 ;
      RECT 4.820 1.460 4.960 1.600 ;
      RECT 4.820 1.460 5.015 1.600 ;
      RECT 4.875 1.460 5.015 1.600 ;
      RECT 4.875 1.460 5.020 1.600 ;
      RECT 4.880 1.460 5.020 1.600 ;
      RECT 4.880 1.460 5.130 1.600 ;
      RECT 4.915 1.415 5.205 1.645 ;
      RECT 4.990 1.460 5.130 1.600 ;
  END
END skcell7t_c2r

END LIBRARY
