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
        RECT 3.015 0.855 3.185 1.185 ;
        RECT 3.015 0.935 3.190 1.105 ;
        RECT 3.020 0.935 3.190 1.105 ;
        RECT 3.020 0.935 3.305 1.105 ;
        RECT 3.135 0.935 3.305 1.105 ;
        RECT 3.135 0.935 3.310 1.105 ;
        RECT 3.140 0.935 3.310 1.105 ;
        RECT 3.140 0.935 3.420 1.105 ;
        RECT 3.250 0.935 3.420 1.105 ;
        RECT 3.250 0.935 3.525 1.105 ;
        RECT 3.355 0.935 3.525 1.105 ;
        RECT 3.355 0.935 3.535 1.105 ;
        RECT 3.365 0.935 3.535 1.105 ;
        RECT 3.365 0.935 3.650 1.105 ;
        RECT 3.480 0.935 3.650 1.105 ;
        RECT 3.480 0.935 3.765 1.105 ;
        RECT 3.595 0.935 3.765 1.105 ;
        RECT 3.595 0.935 3.880 1.105 ;
        RECT 3.710 0.935 3.880 1.105 ;
        RECT 3.710 0.935 3.995 1.105 ;
        RECT 3.825 0.935 3.995 1.105 ;
        RECT 3.825 0.935 3.995 1.275 ;
        RECT 3.825 1.105 3.995 1.275 ;
        RECT 3.825 1.105 4.045 1.275 ;
        RECT 3.875 1.105 4.045 1.275 ;
        RECT 4.695 0.855 4.865 1.185 ;
        RECT 4.695 0.855 4.865 1.275 ;
        RECT 4.695 1.105 4.865 1.275 ;
      LAYER met1 ;
        RECT 3.815 1.075 4.105 1.305 ;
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
        RECT 4.300 1.120 4.460 1.260 ;
        RECT 4.320 1.120 4.460 1.260 ;
        RECT 4.320 1.120 4.555 1.260 ;
        RECT 4.415 1.120 4.555 1.260 ;
        RECT 4.415 1.120 4.670 1.260 ;
        RECT 4.530 1.120 4.670 1.260 ;
        RECT 4.530 1.120 4.785 1.260 ;
        RECT 4.635 1.075 4.925 1.305 ;
        RECT 4.645 1.120 4.785 1.260 ;
        RECT 4.645 1.120 4.850 1.260 ;
        RECT 4.710 1.120 4.850 1.260 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.215 0.855 4.385 1.185 ;
        RECT 4.215 0.935 4.455 1.105 ;
        RECT 4.285 0.765 4.455 0.935 ;
        RECT 4.285 0.765 4.455 1.105 ;
        RECT 4.285 0.935 4.455 1.105 ;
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
        RECT 0.745 -0.085 0.915 0.085 ;
        RECT 0.745 -0.085 0.915 0.595 ;
        RECT 0.745 0.265 0.915 0.595 ;
        RECT 4.305 -0.085 4.475 0.595 ;
        RECT 4.305 0.265 4.475 0.595 ;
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
        RECT 0.745 1.445 0.915 2.115 ;
        RECT 0.745 1.945 0.915 2.115 ;
        RECT 0.745 1.945 0.915 2.465 ;
        RECT 0.745 2.295 0.915 2.465 ;
        RECT 4.305 1.445 4.475 2.115 ;
        RECT 4.305 1.945 4.475 2.115 ;
        RECT 4.305 1.945 4.475 2.465 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 0.935 ;
        RECT 0.145 0.765 0.430 0.935 ;
        RECT 0.260 0.765 0.430 0.935 ;
        RECT 0.260 0.765 0.485 0.935 ;
        RECT 0.315 0.265 0.485 0.595 ;
        RECT 0.315 0.265 0.485 0.935 ;
        RECT 0.315 0.765 0.485 0.935 ;
        RECT 0.315 0.765 0.485 1.105 ;
        RECT 0.315 0.935 0.485 1.105 ;
        RECT 0.315 0.935 0.485 1.275 ;
        RECT 0.315 1.105 0.485 1.275 ;
        RECT 0.315 1.105 0.485 1.775 ;
        RECT 0.315 1.445 0.485 1.775 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.655 0.855 0.825 1.185 ;
      RECT 0.655 0.855 0.825 1.275 ;
      RECT 0.655 1.105 0.825 1.275 ;
      RECT 0.655 1.105 0.890 1.275 ;
      RECT 0.720 1.105 0.890 1.275 ;
      RECT 0.720 1.105 0.915 1.275 ;
      RECT 0.745 1.105 0.915 1.275 ;
      RECT 1.135 0.765 1.305 0.935 ;
      RECT 1.135 0.765 1.305 1.185 ;
      RECT 1.135 0.765 1.350 0.935 ;
      RECT 1.135 0.855 1.305 1.185 ;
      RECT 1.135 1.785 1.305 2.115 ;
      RECT 1.135 1.945 1.305 2.115 ;
      RECT 1.135 1.945 1.350 2.115 ;
      RECT 1.180 0.765 1.350 0.935 ;
      RECT 1.180 0.765 1.430 0.935 ;
      RECT 1.180 1.945 1.350 2.115 ;
      RECT 1.180 1.945 1.430 2.115 ;
      RECT 1.260 0.765 1.430 0.935 ;
      RECT 1.260 0.765 1.465 0.935 ;
      RECT 1.260 1.945 1.430 2.115 ;
      RECT 1.260 1.945 1.465 2.115 ;
      RECT 1.295 0.765 1.465 0.935 ;
      RECT 1.295 0.765 1.580 0.935 ;
      RECT 1.295 1.945 1.465 2.115 ;
      RECT 1.295 1.945 1.580 2.115 ;
      RECT 1.410 0.765 1.580 0.935 ;
      RECT 1.410 0.765 1.645 0.935 ;
      RECT 1.410 1.945 1.580 2.115 ;
      RECT 1.410 1.945 1.645 2.115 ;
      RECT 1.475 0.265 1.645 0.595 ;
      RECT 1.475 0.765 1.645 0.935 ;
      RECT 1.475 0.765 1.695 0.935 ;
      RECT 1.475 1.105 1.645 1.275 ;
      RECT 1.475 1.105 1.645 1.775 ;
      RECT 1.475 1.445 1.645 1.775 ;
      RECT 1.475 1.945 1.645 2.115 ;
      RECT 1.475 1.945 1.695 2.115 ;
      RECT 1.525 0.765 1.695 0.935 ;
      RECT 1.525 0.765 1.810 0.935 ;
      RECT 1.525 1.945 1.695 2.115 ;
      RECT 1.525 1.945 1.810 2.115 ;
      RECT 1.640 0.765 1.810 0.935 ;
      RECT 1.640 0.765 1.925 0.935 ;
      RECT 1.640 1.945 1.810 2.115 ;
      RECT 1.640 1.945 1.925 2.115 ;
      RECT 1.755 0.765 1.925 0.935 ;
      RECT 1.755 0.765 2.040 0.935 ;
      RECT 1.755 1.945 1.925 2.115 ;
      RECT 1.755 1.945 2.040 2.115 ;
      RECT 1.870 0.345 2.040 0.515 ;
      RECT 1.870 0.345 2.040 0.935 ;
      RECT 1.870 0.345 2.155 0.515 ;
      RECT 1.870 0.765 2.040 0.935 ;
      RECT 1.870 1.525 2.040 1.695 ;
      RECT 1.870 1.525 2.040 2.115 ;
      RECT 1.870 1.525 2.155 1.695 ;
      RECT 1.870 1.945 2.040 2.115 ;
      RECT 1.985 0.345 2.155 0.515 ;
      RECT 1.985 0.345 2.165 0.515 ;
      RECT 1.985 1.525 2.155 1.695 ;
      RECT 1.985 1.525 2.165 1.695 ;
      RECT 1.995 0.265 2.165 0.595 ;
      RECT 1.995 1.525 2.165 1.695 ;
      RECT 1.995 1.525 2.270 1.695 ;
      RECT 2.100 1.525 2.270 1.695 ;
      RECT 2.100 1.525 2.380 1.695 ;
      RECT 2.210 1.525 2.380 1.695 ;
      RECT 2.210 1.525 2.385 1.695 ;
      RECT 2.215 1.525 2.385 1.695 ;
      RECT 2.215 1.525 2.500 1.695 ;
      RECT 2.330 1.525 2.500 1.695 ;
      RECT 2.330 1.525 2.505 1.695 ;
      RECT 2.335 0.855 2.505 1.185 ;
      RECT 2.335 0.855 2.505 1.275 ;
      RECT 2.335 1.105 2.505 1.275 ;
      RECT 2.335 1.525 2.505 1.695 ;
      RECT 2.335 1.525 2.615 1.695 ;
      RECT 2.445 1.525 2.615 1.695 ;
      RECT 2.445 1.525 2.730 1.695 ;
      RECT 2.560 1.525 2.730 1.695 ;
      RECT 2.560 1.525 2.845 1.695 ;
      RECT 2.675 0.265 2.845 0.595 ;
      RECT 2.675 0.265 2.845 0.935 ;
      RECT 2.675 0.765 2.845 0.935 ;
      RECT 2.675 0.765 2.845 1.105 ;
      RECT 2.675 0.935 2.845 1.105 ;
      RECT 2.675 0.935 2.845 1.275 ;
      RECT 2.675 1.105 2.845 1.275 ;
      RECT 2.675 1.105 2.845 1.775 ;
      RECT 2.675 1.445 2.845 1.775 ;
      RECT 3.015 0.345 3.185 0.515 ;
      RECT 3.015 0.345 3.185 0.595 ;
      RECT 3.015 0.345 3.190 0.515 ;
      RECT 3.015 1.445 3.185 1.695 ;
      RECT 3.015 1.525 3.185 1.695 ;
      RECT 3.015 1.525 3.190 1.695 ;
      RECT 3.020 0.345 3.190 0.515 ;
      RECT 3.020 0.345 3.305 0.515 ;
      RECT 3.020 1.525 3.190 1.695 ;
      RECT 3.020 1.525 3.305 1.695 ;
      RECT 3.135 0.345 3.305 0.515 ;
      RECT 3.135 0.345 3.310 0.515 ;
      RECT 3.135 1.525 3.305 1.695 ;
      RECT 3.135 1.525 3.310 1.695 ;
      RECT 3.140 0.345 3.310 0.515 ;
      RECT 3.140 0.345 3.420 0.515 ;
      RECT 3.140 1.525 3.310 1.695 ;
      RECT 3.140 1.525 3.420 1.695 ;
      RECT 3.250 0.345 3.420 0.515 ;
      RECT 3.250 0.345 3.525 0.515 ;
      RECT 3.250 1.525 3.420 1.695 ;
      RECT 3.250 1.525 3.525 1.695 ;
      RECT 3.355 0.265 3.525 0.595 ;
      RECT 3.355 1.445 3.525 1.775 ;
      RECT 3.875 0.265 4.045 0.595 ;
      RECT 4.695 1.525 4.865 1.695 ;
      RECT 4.695 1.525 4.865 2.115 ;
      RECT 4.695 1.525 4.915 1.695 ;
      RECT 4.695 1.785 4.865 2.115 ;
      RECT 4.695 1.945 4.865 2.115 ;
      RECT 4.745 1.525 4.915 1.695 ;
      RECT 4.745 1.525 4.990 1.695 ;
      RECT 4.820 1.525 4.990 1.695 ;
      RECT 4.820 1.525 5.030 1.695 ;
      RECT 4.860 1.525 5.030 1.695 ;
      RECT 4.860 1.525 5.145 1.695 ;
      RECT 4.975 1.525 5.145 1.695 ;
      RECT 4.975 1.525 5.205 1.695 ;
      RECT 5.035 0.265 5.205 0.595 ;
      RECT 5.035 0.265 5.205 0.935 ;
      RECT 5.035 0.765 5.205 0.935 ;
      RECT 5.035 0.765 5.205 1.105 ;
      RECT 5.035 0.935 5.205 1.105 ;
      RECT 5.035 0.935 5.205 1.275 ;
      RECT 5.035 1.105 5.205 1.275 ;
      RECT 5.035 1.105 5.205 1.775 ;
      RECT 5.035 1.445 5.205 1.775 ;
    LAYER met1 ;
      RECT 0.685 1.075 0.975 1.305 ;
      RECT 0.760 1.120 0.900 1.260 ;
      RECT 0.760 1.120 0.900 1.600 ;
      RECT 0.760 1.460 0.900 1.600 ;
      RECT 0.760 1.460 0.900 1.940 ;
      RECT 0.760 1.800 0.900 1.940 ;
      RECT 0.760 1.800 0.990 1.940 ;
      RECT 0.850 1.800 0.990 1.940 ;
      RECT 0.850 1.800 1.105 1.940 ;
      RECT 0.965 1.800 1.105 1.940 ;
      RECT 0.965 1.800 1.220 1.940 ;
      RECT 1.075 1.755 1.365 1.985 ;
      RECT 1.080 1.800 1.220 1.940 ;
      RECT 1.080 1.800 1.290 1.940 ;
      RECT 1.150 1.800 1.290 1.940 ;
      RECT 1.415 0.395 1.705 0.625 ;
      RECT 1.415 1.075 1.705 1.305 ;
      RECT 1.490 0.440 1.630 0.580 ;
      RECT 1.490 0.440 1.630 0.920 ;
      RECT 1.490 0.440 1.680 0.580 ;
      RECT 1.490 0.780 1.630 0.920 ;
      RECT 1.490 0.780 1.630 1.260 ;
      RECT 1.490 1.120 1.630 1.260 ;
      RECT 1.540 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.910 0.580 ;
      RECT 1.770 0.440 1.910 0.580 ;
      RECT 1.770 0.440 2.025 0.580 ;
      RECT 1.810 0.735 2.100 0.965 ;
      RECT 1.885 0.440 2.025 0.580 ;
      RECT 1.885 0.440 2.140 0.580 ;
      RECT 1.885 0.780 2.025 0.920 ;
      RECT 1.885 0.780 2.140 0.920 ;
      RECT 2.000 0.440 2.140 0.580 ;
      RECT 2.000 0.440 2.150 0.580 ;
      RECT 2.000 0.780 2.140 0.920 ;
      RECT 2.000 0.780 2.150 0.920 ;
      RECT 2.010 0.440 2.150 0.580 ;
      RECT 2.010 0.440 2.255 0.580 ;
      RECT 2.010 0.780 2.150 0.920 ;
      RECT 2.010 0.780 2.255 0.920 ;
      RECT 2.115 0.440 2.255 0.580 ;
      RECT 2.115 0.440 2.365 0.580 ;
      RECT 2.115 0.780 2.255 0.920 ;
      RECT 2.115 0.780 2.365 0.920 ;
      RECT 2.225 0.440 2.365 0.580 ;
      RECT 2.225 0.440 2.370 0.580 ;
      RECT 2.225 0.780 2.365 0.920 ;
      RECT 2.225 0.780 2.370 0.920 ;
      RECT 2.230 0.440 2.370 0.580 ;
      RECT 2.230 0.440 2.485 0.580 ;
      RECT 2.230 0.780 2.370 0.920 ;
      RECT 2.230 0.780 2.485 0.920 ;
      RECT 2.275 1.075 2.565 1.305 ;
      RECT 2.345 0.440 2.485 0.580 ;
      RECT 2.345 0.440 2.490 0.580 ;
      RECT 2.345 0.780 2.485 0.920 ;
      RECT 2.345 0.780 2.490 0.920 ;
      RECT 2.350 0.440 2.490 0.580 ;
      RECT 2.350 0.440 2.600 0.580 ;
      RECT 2.350 0.780 2.490 0.920 ;
      RECT 2.350 0.780 2.600 0.920 ;
      RECT 2.350 1.120 2.490 1.260 ;
      RECT 2.350 1.120 2.600 1.260 ;
      RECT 2.460 0.440 2.600 0.580 ;
      RECT 2.460 0.440 2.715 0.580 ;
      RECT 2.460 0.780 2.600 0.920 ;
      RECT 2.460 0.780 2.715 0.920 ;
      RECT 2.460 1.120 2.600 1.260 ;
      RECT 2.460 1.120 2.715 1.260 ;
      RECT 2.565 1.260 2.575 1.305 ;
      RECT 2.575 0.440 2.715 0.580 ;
      RECT 2.575 0.440 2.830 0.580 ;
      RECT 2.575 0.780 2.715 0.920 ;
      RECT 2.575 0.780 2.830 0.920 ;
      RECT 2.575 1.120 2.715 1.260 ;
      RECT 2.575 1.120 2.715 1.600 ;
      RECT 2.575 1.460 2.715 1.600 ;
      RECT 2.575 1.460 2.715 1.940 ;
      RECT 2.575 1.800 2.715 1.940 ;
      RECT 2.575 1.800 2.830 1.940 ;
      RECT 2.690 0.440 2.830 0.580 ;
      RECT 2.690 0.440 2.945 0.580 ;
      RECT 2.690 0.780 2.830 0.920 ;
      RECT 2.690 0.780 2.945 0.920 ;
      RECT 2.690 1.800 2.830 1.940 ;
      RECT 2.690 1.800 2.945 1.940 ;
      RECT 2.805 0.440 2.945 0.580 ;
      RECT 2.805 0.440 3.060 0.580 ;
      RECT 2.805 0.780 2.945 0.920 ;
      RECT 2.805 0.780 3.060 0.920 ;
      RECT 2.805 1.800 2.945 1.940 ;
      RECT 2.805 1.800 3.060 1.940 ;
      RECT 2.920 0.440 3.060 0.580 ;
      RECT 2.920 0.440 3.170 0.580 ;
      RECT 2.920 0.780 3.060 0.920 ;
      RECT 2.920 0.780 3.060 1.260 ;
      RECT 2.920 1.120 3.060 1.260 ;
      RECT 2.920 1.120 3.060 1.600 ;
      RECT 2.920 1.460 3.060 1.600 ;
      RECT 2.920 1.460 3.170 1.600 ;
      RECT 2.920 1.800 3.060 1.940 ;
      RECT 2.920 1.800 3.170 1.940 ;
      RECT 2.955 0.395 3.245 0.625 ;
      RECT 2.955 1.415 3.245 1.645 ;
      RECT 3.030 0.440 3.170 0.580 ;
      RECT 3.030 1.460 3.170 1.600 ;
      RECT 3.030 1.460 3.175 1.600 ;
      RECT 3.030 1.800 3.170 1.940 ;
      RECT 3.030 1.800 3.175 1.940 ;
      RECT 3.035 1.460 3.175 1.600 ;
      RECT 3.035 1.460 3.290 1.600 ;
      RECT 3.035 1.800 3.175 1.940 ;
      RECT 3.035 1.800 3.290 1.940 ;
      RECT 3.150 1.460 3.290 1.600 ;
      RECT 3.150 1.460 3.295 1.600 ;
      RECT 3.150 1.800 3.290 1.940 ;
      RECT 3.150 1.800 3.295 1.940 ;
      RECT 3.155 1.460 3.295 1.600 ;
      RECT 3.155 1.460 3.405 1.600 ;
      RECT 3.155 1.800 3.295 1.940 ;
      RECT 3.155 1.800 3.405 1.940 ;
      RECT 3.265 1.460 3.405 1.600 ;
      RECT 3.265 1.460 3.510 1.600 ;
      RECT 3.265 1.800 3.405 1.940 ;
      RECT 3.265 1.800 3.510 1.940 ;
      RECT 3.370 1.460 3.510 1.600 ;
      RECT 3.370 1.460 3.520 1.600 ;
      RECT 3.370 1.800 3.510 1.940 ;
      RECT 3.370 1.800 3.520 1.940 ;
      RECT 3.380 1.460 3.520 1.600 ;
      RECT 3.380 1.460 3.635 1.600 ;
      RECT 3.380 1.800 3.520 1.940 ;
      RECT 3.380 1.800 3.635 1.940 ;
      RECT 3.495 1.460 3.635 1.600 ;
      RECT 3.495 1.460 3.750 1.600 ;
      RECT 3.495 1.800 3.635 1.940 ;
      RECT 3.495 1.800 3.750 1.940 ;
      RECT 3.610 1.460 3.750 1.600 ;
      RECT 3.610 1.460 3.865 1.600 ;
      RECT 3.610 1.800 3.750 1.940 ;
      RECT 3.610 1.800 3.865 1.940 ;
      RECT 3.725 1.460 3.865 1.600 ;
      RECT 3.725 1.460 3.980 1.600 ;
      RECT 3.725 1.800 3.865 1.940 ;
      RECT 3.725 1.800 3.980 1.940 ;
      RECT 3.815 0.395 4.105 0.625 ;
      RECT 3.840 1.460 3.980 1.600 ;
      RECT 3.840 1.460 4.030 1.600 ;
      RECT 3.840 1.800 3.980 1.940 ;
      RECT 3.840 1.800 4.030 1.940 ;
      RECT 3.890 0.440 4.030 0.580 ;
      RECT 3.890 0.440 4.095 0.580 ;
      RECT 3.890 1.460 4.030 1.600 ;
      RECT 3.890 1.460 4.095 1.600 ;
      RECT 3.890 1.800 4.030 1.940 ;
      RECT 3.890 1.800 4.095 1.940 ;
      RECT 3.955 0.440 4.095 0.580 ;
      RECT 3.955 0.440 4.210 0.580 ;
      RECT 3.955 1.460 4.095 1.600 ;
      RECT 3.955 1.460 4.210 1.600 ;
      RECT 3.955 1.800 4.095 1.940 ;
      RECT 3.955 1.800 4.210 1.940 ;
      RECT 4.070 0.440 4.210 0.580 ;
      RECT 4.070 0.440 4.245 0.580 ;
      RECT 4.070 1.460 4.210 1.600 ;
      RECT 4.070 1.460 4.245 1.600 ;
      RECT 4.070 1.800 4.210 1.940 ;
      RECT 4.070 1.800 4.245 1.940 ;
      RECT 4.105 0.440 4.245 0.580 ;
      RECT 4.105 0.440 4.325 0.580 ;
      RECT 4.105 1.460 4.245 1.600 ;
      RECT 4.105 1.460 4.325 1.600 ;
      RECT 4.105 1.800 4.245 1.940 ;
      RECT 4.105 1.800 4.325 1.940 ;
      RECT 4.185 0.440 4.325 0.580 ;
      RECT 4.185 0.440 4.370 0.580 ;
      RECT 4.185 1.460 4.325 1.600 ;
      RECT 4.185 1.460 4.370 1.600 ;
      RECT 4.185 1.800 4.325 1.940 ;
      RECT 4.185 1.800 4.370 1.940 ;
      RECT 4.230 0.440 4.370 0.580 ;
      RECT 4.230 0.440 4.440 0.580 ;
      RECT 4.230 1.460 4.370 1.600 ;
      RECT 4.230 1.460 4.440 1.600 ;
      RECT 4.230 1.800 4.370 1.940 ;
      RECT 4.230 1.800 4.440 1.940 ;
      RECT 4.300 0.440 4.440 0.580 ;
      RECT 4.300 0.440 4.460 0.580 ;
      RECT 4.300 1.460 4.440 1.600 ;
      RECT 4.300 1.460 4.460 1.600 ;
      RECT 4.300 1.800 4.440 1.940 ;
      RECT 4.300 1.800 4.460 1.940 ;
      RECT 4.320 0.440 4.460 0.580 ;
      RECT 4.320 0.440 4.555 0.580 ;
      RECT 4.320 1.460 4.460 1.600 ;
      RECT 4.320 1.460 4.555 1.600 ;
      RECT 4.320 1.800 4.460 1.940 ;
      RECT 4.320 1.800 4.555 1.940 ;
      RECT 4.415 0.440 4.555 0.580 ;
      RECT 4.415 0.440 4.670 0.580 ;
      RECT 4.415 1.460 4.555 1.600 ;
      RECT 4.415 1.460 4.670 1.600 ;
      RECT 4.415 1.800 4.555 1.940 ;
      RECT 4.415 1.800 4.670 1.940 ;
      RECT 4.530 0.440 4.670 0.580 ;
      RECT 4.530 0.440 4.785 0.580 ;
      RECT 4.530 1.460 4.670 1.600 ;
      RECT 4.530 1.460 4.785 1.600 ;
      RECT 4.530 1.800 4.670 1.940 ;
      RECT 4.530 1.800 4.785 1.940 ;
      RECT 4.635 1.755 4.925 1.985 ;
      RECT 4.645 0.440 4.785 0.580 ;
      RECT 4.645 0.440 4.850 0.580 ;
      RECT 4.645 1.460 4.785 1.600 ;
      RECT 4.645 1.460 4.850 1.600 ;
      RECT 4.645 1.800 4.785 1.940 ;
      RECT 4.645 1.800 4.850 1.940 ;
      RECT 4.710 0.440 4.850 0.580 ;
      RECT 4.710 0.440 4.850 0.920 ;
      RECT 4.710 0.780 4.850 0.920 ;
      RECT 4.710 0.780 4.900 0.920 ;
      RECT 4.710 1.460 4.850 1.600 ;
      RECT 4.710 1.460 4.900 1.600 ;
      RECT 4.710 1.800 4.850 1.940 ;
      RECT 4.760 0.780 4.900 0.920 ;
      RECT 4.760 0.780 4.975 0.920 ;
      RECT 4.760 1.460 4.900 1.600 ;
      RECT 4.760 1.460 4.975 1.600 ;
      RECT 4.835 0.780 4.975 0.920 ;
      RECT 4.835 0.780 5.015 0.920 ;
      RECT 4.835 1.460 4.975 1.600 ;
      RECT 4.835 1.460 5.015 1.600 ;
      RECT 4.875 0.780 5.015 0.920 ;
      RECT 4.875 0.780 5.130 0.920 ;
      RECT 4.875 1.460 5.015 1.600 ;
      RECT 4.875 1.460 5.130 1.600 ;
      RECT 4.990 0.780 5.130 0.920 ;
      RECT 4.990 0.780 5.190 0.920 ;
      RECT 4.990 1.460 5.130 1.600 ;
      RECT 4.990 1.460 5.190 1.600 ;
      RECT 5.050 0.780 5.190 0.920 ;
      RECT 5.050 0.780 5.245 0.920 ;
      RECT 5.050 1.460 5.190 1.600 ;
      RECT 5.050 1.460 5.245 1.600 ;
      RECT 5.105 0.780 5.245 0.920 ;
      RECT 5.105 0.780 5.245 1.260 ;
      RECT 5.105 1.120 5.245 1.260 ;
      RECT 5.105 1.120 5.245 1.600 ;
      RECT 5.105 1.460 5.245 1.600 ;
  END
END skcell7t_xor2_tg

END LIBRARY
