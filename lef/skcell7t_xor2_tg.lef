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
  SIZE 5.060 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.875 0.855 3.045 1.185 ;
        RECT 2.875 0.935 3.075 1.105 ;
        RECT 2.905 0.935 3.075 1.105 ;
        RECT 2.905 0.935 3.075 1.275 ;
        RECT 2.905 1.105 3.075 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 0.765 0.685 0.935 ;
        RECT 0.515 0.765 0.685 1.185 ;
        RECT 0.515 0.765 0.775 0.935 ;
        RECT 0.515 0.855 0.685 1.185 ;
        RECT 0.605 0.765 0.775 0.935 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.905 -0.085 1.075 0.085 ;
        RECT 0.905 -0.085 1.075 0.595 ;
        RECT 0.905 0.265 1.075 0.595 ;
        RECT 4.280 -0.085 4.450 0.595 ;
        RECT 4.280 0.265 4.450 0.595 ;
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
        RECT 0.905 1.445 1.075 2.115 ;
        RECT 0.905 1.525 1.120 1.695 ;
        RECT 0.950 1.525 1.120 1.695 ;
        RECT 0.950 1.525 1.120 2.115 ;
        RECT 0.950 1.945 1.120 2.115 ;
        RECT 0.950 1.945 1.120 2.465 ;
        RECT 0.950 2.295 1.120 2.465 ;
        RECT 4.280 1.445 4.450 2.115 ;
        RECT 4.280 1.525 4.455 1.695 ;
        RECT 4.285 1.525 4.455 1.695 ;
        RECT 4.285 1.525 4.455 2.115 ;
        RECT 4.285 1.945 4.455 2.115 ;
        RECT 4.285 1.945 4.455 2.465 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.710 0.265 4.880 0.595 ;
        RECT 4.710 0.345 4.915 0.515 ;
        RECT 4.710 0.765 4.880 0.935 ;
        RECT 4.710 0.765 4.880 1.105 ;
        RECT 4.710 0.765 4.915 0.935 ;
        RECT 4.710 0.935 4.880 1.105 ;
        RECT 4.710 0.935 4.880 1.275 ;
        RECT 4.710 1.105 4.880 1.275 ;
        RECT 4.710 1.105 4.880 1.775 ;
        RECT 4.710 1.445 4.880 1.775 ;
        RECT 4.745 0.345 4.915 0.515 ;
        RECT 4.745 0.345 4.915 0.935 ;
        RECT 4.745 0.765 4.915 0.935 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.145 0.345 0.315 0.515 ;
      RECT 0.145 0.345 0.315 0.935 ;
      RECT 0.145 0.345 0.345 0.515 ;
      RECT 0.145 0.765 0.315 0.935 ;
      RECT 0.145 0.765 0.345 0.935 ;
      RECT 0.175 0.265 0.345 0.595 ;
      RECT 0.175 0.765 0.345 0.935 ;
      RECT 0.175 0.765 0.345 1.105 ;
      RECT 0.175 0.935 0.345 1.105 ;
      RECT 0.175 0.935 0.345 1.275 ;
      RECT 0.175 1.105 0.345 1.275 ;
      RECT 0.175 1.105 0.345 1.775 ;
      RECT 0.175 1.445 0.345 1.775 ;
      RECT 0.175 1.525 0.430 1.695 ;
      RECT 0.260 1.525 0.430 1.695 ;
      RECT 0.260 1.525 0.545 1.695 ;
      RECT 0.375 1.525 0.545 1.695 ;
      RECT 0.375 1.525 0.560 1.695 ;
      RECT 0.390 1.525 0.560 1.695 ;
      RECT 0.390 1.525 0.660 1.695 ;
      RECT 0.490 1.525 0.660 1.695 ;
      RECT 0.490 1.525 0.685 1.695 ;
      RECT 0.515 1.525 0.685 1.695 ;
      RECT 0.995 0.765 1.165 0.935 ;
      RECT 0.995 0.765 1.165 1.185 ;
      RECT 0.995 0.765 1.235 0.935 ;
      RECT 0.995 0.855 1.165 1.185 ;
      RECT 0.995 0.935 1.235 1.105 ;
      RECT 1.065 0.765 1.235 0.935 ;
      RECT 1.065 0.765 1.290 0.935 ;
      RECT 1.065 0.935 1.235 1.105 ;
      RECT 1.065 0.935 1.235 1.275 ;
      RECT 1.065 1.105 1.235 1.275 ;
      RECT 1.120 0.765 1.290 0.935 ;
      RECT 1.120 0.765 1.350 0.935 ;
      RECT 1.180 0.765 1.350 0.935 ;
      RECT 1.180 0.765 1.465 0.935 ;
      RECT 1.295 0.765 1.465 0.935 ;
      RECT 1.295 0.765 1.505 0.935 ;
      RECT 1.335 0.265 1.505 0.595 ;
      RECT 1.335 0.765 1.505 0.935 ;
      RECT 1.335 0.765 1.580 0.935 ;
      RECT 1.410 0.765 1.580 0.935 ;
      RECT 1.410 0.765 1.580 1.105 ;
      RECT 1.410 0.765 1.695 0.935 ;
      RECT 1.410 0.935 1.580 1.105 ;
      RECT 1.410 0.935 1.580 1.275 ;
      RECT 1.410 1.105 1.580 1.275 ;
      RECT 1.410 1.105 1.580 1.695 ;
      RECT 1.410 1.525 1.580 1.695 ;
      RECT 1.410 1.525 1.580 2.115 ;
      RECT 1.410 1.945 1.580 2.115 ;
      RECT 1.410 1.945 1.695 2.115 ;
      RECT 1.525 0.765 1.695 0.935 ;
      RECT 1.525 0.765 1.810 0.935 ;
      RECT 1.525 1.945 1.695 2.115 ;
      RECT 1.525 1.945 1.810 2.115 ;
      RECT 1.640 0.765 1.810 0.935 ;
      RECT 1.640 0.765 1.925 0.935 ;
      RECT 1.640 1.945 1.810 2.115 ;
      RECT 1.640 1.945 1.925 2.115 ;
      RECT 1.755 0.345 1.925 0.515 ;
      RECT 1.755 0.345 1.925 0.935 ;
      RECT 1.755 0.345 2.025 0.515 ;
      RECT 1.755 0.765 1.925 0.935 ;
      RECT 1.755 1.105 1.925 1.275 ;
      RECT 1.755 1.105 2.025 1.275 ;
      RECT 1.755 1.945 1.925 2.115 ;
      RECT 1.755 1.945 2.025 2.115 ;
      RECT 1.855 0.265 2.025 0.595 ;
      RECT 1.855 1.105 2.025 1.275 ;
      RECT 1.855 1.105 2.025 1.775 ;
      RECT 1.855 1.445 2.025 1.775 ;
      RECT 1.855 1.945 2.025 2.115 ;
      RECT 1.855 1.945 2.040 2.115 ;
      RECT 1.870 1.945 2.040 2.115 ;
      RECT 1.870 1.945 2.155 2.115 ;
      RECT 1.985 1.945 2.155 2.115 ;
      RECT 1.985 1.945 2.240 2.115 ;
      RECT 2.070 1.945 2.240 2.115 ;
      RECT 2.070 1.945 2.270 2.115 ;
      RECT 2.100 1.945 2.270 2.115 ;
      RECT 2.100 1.945 2.365 2.115 ;
      RECT 2.195 0.765 2.365 0.935 ;
      RECT 2.195 0.765 2.365 1.185 ;
      RECT 2.195 0.855 2.365 1.185 ;
      RECT 2.195 1.945 2.365 2.115 ;
      RECT 2.195 1.945 2.385 2.115 ;
      RECT 2.215 1.945 2.385 2.115 ;
      RECT 2.215 1.945 2.500 2.115 ;
      RECT 2.330 1.945 2.500 2.115 ;
      RECT 2.330 1.945 2.615 2.115 ;
      RECT 2.445 1.945 2.615 2.115 ;
      RECT 2.445 1.945 2.705 2.115 ;
      RECT 2.535 0.265 2.705 0.595 ;
      RECT 2.535 0.265 2.705 0.935 ;
      RECT 2.535 0.765 2.705 0.935 ;
      RECT 2.535 0.765 2.705 1.105 ;
      RECT 2.535 0.935 2.705 1.105 ;
      RECT 2.535 0.935 2.705 1.275 ;
      RECT 2.535 1.105 2.705 1.275 ;
      RECT 2.535 1.105 2.705 1.775 ;
      RECT 2.535 1.445 2.705 1.775 ;
      RECT 2.535 1.525 2.730 1.695 ;
      RECT 2.535 1.945 2.705 2.115 ;
      RECT 2.535 1.945 2.730 2.115 ;
      RECT 2.560 1.525 2.730 1.695 ;
      RECT 2.560 1.525 2.845 1.695 ;
      RECT 2.560 1.945 2.730 2.115 ;
      RECT 2.560 1.945 2.845 2.115 ;
      RECT 2.675 1.525 2.845 1.695 ;
      RECT 2.675 1.525 2.960 1.695 ;
      RECT 2.675 1.945 2.845 2.115 ;
      RECT 2.675 1.945 2.960 2.115 ;
      RECT 2.790 1.525 2.960 1.695 ;
      RECT 2.790 1.945 2.960 2.115 ;
      RECT 2.790 1.945 3.045 2.115 ;
      RECT 2.875 1.945 3.045 2.115 ;
      RECT 2.875 1.945 3.075 2.115 ;
      RECT 2.905 1.945 3.075 2.115 ;
      RECT 2.905 1.945 3.170 2.115 ;
      RECT 3.000 1.945 3.170 2.115 ;
      RECT 3.000 1.945 3.190 2.115 ;
      RECT 3.020 1.945 3.190 2.115 ;
      RECT 3.020 1.945 3.305 2.115 ;
      RECT 3.135 1.525 3.305 1.695 ;
      RECT 3.135 1.525 3.305 2.115 ;
      RECT 3.135 1.525 3.385 1.695 ;
      RECT 3.135 1.945 3.305 2.115 ;
      RECT 3.215 0.265 3.385 0.595 ;
      RECT 3.215 1.445 3.385 1.775 ;
      RECT 3.710 0.345 3.880 0.515 ;
      RECT 3.710 0.345 3.880 0.935 ;
      RECT 3.710 0.345 3.905 0.515 ;
      RECT 3.710 0.765 3.880 0.935 ;
      RECT 3.710 0.765 3.905 0.935 ;
      RECT 3.735 0.265 3.905 0.595 ;
      RECT 3.735 0.765 3.905 0.935 ;
      RECT 3.735 0.765 3.905 1.105 ;
      RECT 3.735 0.935 3.905 1.105 ;
      RECT 3.735 0.935 3.905 1.275 ;
      RECT 3.735 1.105 3.905 1.275 ;
      RECT 3.735 1.105 3.905 1.775 ;
      RECT 3.735 1.445 3.905 1.775 ;
      RECT 4.170 1.105 4.340 1.275 ;
      RECT 4.170 1.105 4.450 1.275 ;
      RECT 4.280 1.105 4.450 1.275 ;
      RECT 4.280 1.105 4.455 1.275 ;
      RECT 4.285 0.935 4.455 1.105 ;
      RECT 4.285 0.935 4.455 1.275 ;
      RECT 4.285 0.935 4.540 1.105 ;
      RECT 4.285 1.105 4.455 1.275 ;
      RECT 4.370 0.855 4.540 1.185 ;
    LAYER met1 ;
      RECT 0.455 1.495 0.745 1.725 ;
      RECT 0.530 1.540 0.670 1.680 ;
      RECT 0.530 1.540 0.760 1.680 ;
      RECT 0.620 1.540 0.760 1.680 ;
      RECT 0.620 1.540 0.875 1.680 ;
      RECT 0.735 1.540 0.875 1.680 ;
      RECT 0.735 1.540 0.990 1.680 ;
      RECT 0.850 1.540 0.990 1.680 ;
      RECT 0.850 1.540 1.060 1.680 ;
      RECT 0.920 1.540 1.060 1.680 ;
      RECT 0.920 1.540 1.105 1.680 ;
      RECT 0.965 1.540 1.105 1.680 ;
      RECT 0.965 1.540 1.150 1.680 ;
      RECT 1.005 1.075 1.295 1.305 ;
      RECT 1.010 1.540 1.150 1.680 ;
      RECT 1.010 1.540 1.220 1.680 ;
      RECT 1.080 1.120 1.220 1.260 ;
      RECT 1.080 1.120 1.220 1.680 ;
      RECT 1.080 1.540 1.220 1.680 ;
      RECT 1.275 0.395 1.565 0.625 ;
      RECT 1.350 0.440 1.490 0.580 ;
      RECT 1.350 0.440 1.565 0.580 ;
      RECT 1.425 0.440 1.565 0.580 ;
      RECT 1.425 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.910 0.580 ;
      RECT 1.695 1.075 1.985 1.305 ;
      RECT 1.770 0.440 1.910 0.580 ;
      RECT 1.770 0.440 1.910 0.920 ;
      RECT 1.770 0.440 2.010 0.580 ;
      RECT 1.770 0.780 1.910 0.920 ;
      RECT 1.770 0.780 1.910 1.260 ;
      RECT 1.770 1.120 1.910 1.260 ;
      RECT 1.870 0.440 2.010 0.580 ;
      RECT 1.870 0.440 2.025 0.580 ;
      RECT 1.885 0.440 2.025 0.580 ;
      RECT 1.885 0.440 2.140 0.580 ;
      RECT 2.000 0.440 2.140 0.580 ;
      RECT 2.000 0.440 2.225 0.580 ;
      RECT 2.085 0.440 2.225 0.580 ;
      RECT 2.085 0.440 2.255 0.580 ;
      RECT 2.115 0.440 2.255 0.580 ;
      RECT 2.115 0.440 2.350 0.580 ;
      RECT 2.135 0.735 2.425 0.965 ;
      RECT 2.210 0.440 2.350 0.580 ;
      RECT 2.210 0.440 2.370 0.580 ;
      RECT 2.210 0.780 2.350 0.920 ;
      RECT 2.210 0.780 2.370 0.920 ;
      RECT 2.230 0.440 2.370 0.580 ;
      RECT 2.230 0.440 2.485 0.580 ;
      RECT 2.230 0.780 2.370 0.920 ;
      RECT 2.230 0.780 2.485 0.920 ;
      RECT 2.345 0.440 2.485 0.580 ;
      RECT 2.345 0.440 2.600 0.580 ;
      RECT 2.345 0.780 2.485 0.920 ;
      RECT 2.345 0.780 2.600 0.920 ;
      RECT 2.460 0.440 2.600 0.580 ;
      RECT 2.460 0.440 2.690 0.580 ;
      RECT 2.460 0.780 2.600 0.920 ;
      RECT 2.460 0.780 2.690 0.920 ;
      RECT 2.550 0.440 2.690 0.580 ;
      RECT 2.550 0.440 2.715 0.580 ;
      RECT 2.550 0.780 2.690 0.920 ;
      RECT 2.550 0.780 2.715 0.920 ;
      RECT 2.575 0.440 2.715 0.580 ;
      RECT 2.575 0.440 2.830 0.580 ;
      RECT 2.575 0.780 2.715 0.920 ;
      RECT 2.575 0.780 2.830 0.920 ;
      RECT 2.690 0.440 2.830 0.580 ;
      RECT 2.690 0.440 2.945 0.580 ;
      RECT 2.690 0.780 2.830 0.920 ;
      RECT 2.690 0.780 2.945 0.920 ;
      RECT 2.730 1.495 3.020 1.725 ;
      RECT 2.805 0.440 2.945 0.580 ;
      RECT 2.805 0.440 3.030 0.580 ;
      RECT 2.805 0.780 2.945 0.920 ;
      RECT 2.805 0.780 3.030 0.920 ;
      RECT 2.805 1.540 2.945 1.680 ;
      RECT 2.805 1.540 3.030 1.680 ;
      RECT 2.890 0.440 3.030 0.580 ;
      RECT 2.890 0.440 3.060 0.580 ;
      RECT 2.890 0.780 3.030 0.920 ;
      RECT 2.890 0.780 3.060 0.920 ;
      RECT 2.890 1.540 3.030 1.680 ;
      RECT 2.890 1.540 3.060 1.680 ;
      RECT 2.920 0.440 3.060 0.580 ;
      RECT 2.920 0.440 3.155 0.580 ;
      RECT 2.920 0.780 3.060 0.920 ;
      RECT 2.920 0.780 3.155 0.920 ;
      RECT 2.920 1.540 3.060 1.680 ;
      RECT 2.920 1.540 3.155 1.680 ;
      RECT 3.015 0.440 3.155 0.580 ;
      RECT 3.015 0.440 3.175 0.580 ;
      RECT 3.015 0.780 3.155 0.920 ;
      RECT 3.015 0.780 3.175 0.920 ;
      RECT 3.015 1.540 3.155 1.680 ;
      RECT 3.015 1.540 3.175 1.680 ;
      RECT 3.035 0.440 3.175 0.580 ;
      RECT 3.035 0.440 3.290 0.580 ;
      RECT 3.035 0.780 3.175 0.920 ;
      RECT 3.035 0.780 3.290 0.920 ;
      RECT 3.035 1.540 3.175 1.680 ;
      RECT 3.035 1.540 3.290 1.680 ;
      RECT 3.150 0.440 3.290 0.580 ;
      RECT 3.150 0.440 3.370 0.580 ;
      RECT 3.150 0.780 3.290 0.920 ;
      RECT 3.150 0.780 3.370 0.920 ;
      RECT 3.150 1.540 3.290 1.680 ;
      RECT 3.150 1.540 3.370 1.680 ;
      RECT 3.155 0.395 3.445 0.625 ;
      RECT 3.230 0.440 3.370 0.580 ;
      RECT 3.230 0.780 3.370 0.920 ;
      RECT 3.230 0.780 3.405 0.920 ;
      RECT 3.230 1.540 3.370 1.680 ;
      RECT 3.230 1.540 3.405 1.680 ;
      RECT 3.265 0.780 3.405 0.920 ;
      RECT 3.265 0.780 3.520 0.920 ;
      RECT 3.265 1.540 3.405 1.680 ;
      RECT 3.265 1.540 3.520 1.680 ;
      RECT 3.380 0.780 3.520 0.920 ;
      RECT 3.380 0.780 3.635 0.920 ;
      RECT 3.380 1.540 3.520 1.680 ;
      RECT 3.380 1.540 3.635 1.680 ;
      RECT 3.495 0.780 3.635 0.920 ;
      RECT 3.495 0.780 3.750 0.920 ;
      RECT 3.495 1.540 3.635 1.680 ;
      RECT 3.495 1.540 3.750 1.680 ;
      RECT 3.610 0.780 3.750 0.920 ;
      RECT 3.610 0.780 3.865 0.920 ;
      RECT 3.610 1.540 3.750 1.680 ;
      RECT 3.610 1.540 3.865 1.680 ;
      RECT 3.650 0.735 3.940 0.965 ;
      RECT 3.725 0.780 3.865 0.920 ;
      RECT 3.725 1.540 3.865 1.680 ;
      RECT 3.725 1.540 3.890 1.680 ;
      RECT 3.750 1.540 3.890 1.680 ;
      RECT 3.750 1.540 3.980 1.680 ;
      RECT 3.840 1.540 3.980 1.680 ;
      RECT 3.840 1.540 4.095 1.680 ;
      RECT 3.955 1.540 4.095 1.680 ;
      RECT 3.955 1.540 4.105 1.680 ;
      RECT 3.965 1.540 4.105 1.680 ;
      RECT 3.965 1.540 4.210 1.680 ;
      RECT 4.070 1.540 4.210 1.680 ;
      RECT 4.070 1.540 4.325 1.680 ;
      RECT 4.110 1.075 4.400 1.305 ;
      RECT 4.185 1.120 4.325 1.260 ;
      RECT 4.185 1.120 4.325 1.680 ;
      RECT 4.185 1.540 4.325 1.680 ;
  END
END skcell7t_xor2_tg

END LIBRARY
