# ----------------------------------------------------------------------------
# skcell7t_schmitt_inv.lef  Abstract written by skcellsynth from the drawn cell
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skcell7t_schmitt_inv
  CLASS CORE ;
  FOREIGN skcell7t_schmitt_inv ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.590 0.855 0.760 1.185 ;
        RECT 2.365 0.765 2.535 0.935 ;
        RECT 2.365 0.765 2.615 0.935 ;
        RECT 2.445 0.765 2.615 0.935 ;
        RECT 2.445 0.765 2.730 0.935 ;
        RECT 2.560 0.765 2.730 0.935 ;
        RECT 2.560 0.765 2.750 0.935 ;
        RECT 2.580 0.765 2.750 0.935 ;
        RECT 2.580 0.765 2.845 0.935 ;
        RECT 2.675 0.765 2.845 0.935 ;
        RECT 2.675 0.765 2.875 0.935 ;
        RECT 2.705 0.765 2.875 0.935 ;
        RECT 2.705 0.765 2.875 1.185 ;
        RECT 2.705 0.855 2.875 1.185 ;
      LAYER met1 ;
        RECT 0.530 0.905 0.820 1.135 ;
        RECT 0.605 0.780 0.745 0.920 ;
        RECT 0.605 0.780 0.745 1.135 ;
        RECT 0.605 0.780 0.760 0.920 ;
        RECT 0.620 0.780 0.760 0.920 ;
        RECT 0.620 0.780 0.875 0.920 ;
        RECT 0.735 0.780 0.875 0.920 ;
        RECT 0.735 0.780 0.990 0.920 ;
        RECT 0.850 0.780 0.990 0.920 ;
        RECT 0.850 0.780 1.085 0.920 ;
        RECT 0.945 0.780 1.085 0.920 ;
        RECT 0.945 0.780 1.105 0.920 ;
        RECT 0.965 0.780 1.105 0.920 ;
        RECT 0.965 0.780 1.220 0.920 ;
        RECT 1.080 0.780 1.220 0.920 ;
        RECT 1.080 0.780 1.325 0.920 ;
        RECT 1.185 0.780 1.325 0.920 ;
        RECT 1.185 0.780 1.335 0.920 ;
        RECT 1.195 0.780 1.335 0.920 ;
        RECT 1.195 0.780 1.425 0.920 ;
        RECT 1.285 0.780 1.425 0.920 ;
        RECT 1.285 0.780 1.450 0.920 ;
        RECT 1.310 0.780 1.450 0.920 ;
        RECT 1.310 0.780 1.540 0.920 ;
        RECT 1.400 0.780 1.540 0.920 ;
        RECT 1.400 0.780 1.565 0.920 ;
        RECT 1.425 0.780 1.565 0.920 ;
        RECT 1.425 0.780 1.680 0.920 ;
        RECT 1.540 0.780 1.680 0.920 ;
        RECT 1.540 0.780 1.795 0.920 ;
        RECT 1.655 0.780 1.795 0.920 ;
        RECT 1.655 0.780 1.910 0.920 ;
        RECT 1.770 0.780 1.910 0.920 ;
        RECT 1.770 0.780 2.025 0.920 ;
        RECT 1.885 0.780 2.025 0.920 ;
        RECT 1.885 0.780 2.030 0.920 ;
        RECT 1.890 0.780 2.030 0.920 ;
        RECT 1.890 0.780 2.140 0.920 ;
        RECT 2.000 0.780 2.140 0.920 ;
        RECT 2.000 0.780 2.245 0.920 ;
        RECT 2.105 0.780 2.245 0.920 ;
        RECT 2.105 0.780 2.255 0.920 ;
        RECT 2.115 0.780 2.255 0.920 ;
        RECT 2.115 0.780 2.370 0.920 ;
        RECT 2.230 0.780 2.370 0.920 ;
        RECT 2.230 0.780 2.485 0.920 ;
        RECT 2.305 0.735 2.595 0.965 ;
        RECT 2.345 0.780 2.485 0.920 ;
        RECT 2.345 0.780 2.520 0.920 ;
        RECT 2.380 0.780 2.520 0.920 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 1.385 1.445 1.555 1.775 ;
        RECT 1.385 1.525 1.580 1.695 ;
        RECT 1.410 1.525 1.580 1.695 ;
        RECT 1.410 1.525 1.695 1.695 ;
        RECT 1.525 1.445 1.695 1.695 ;
        RECT 1.525 1.525 1.695 1.695 ;
        RECT 2.795 -0.085 2.965 0.085 ;
        RECT 2.795 -0.085 2.965 0.595 ;
        RECT 2.795 0.265 2.965 0.595 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.120 3.220 0.120 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.120 3.410 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.220 2.620 ;
      LAYER li1 ;
        RECT 0.000 2.295 3.220 2.465 ;
        RECT 1.385 0.265 1.555 0.595 ;
        RECT 1.385 0.345 1.580 0.515 ;
        RECT 1.410 0.345 1.580 0.515 ;
        RECT 1.410 0.345 1.695 0.515 ;
        RECT 1.525 0.345 1.695 0.515 ;
        RECT 1.525 0.345 1.810 0.515 ;
        RECT 1.555 0.515 1.640 0.595 ;
        RECT 1.640 0.345 1.810 0.515 ;
        RECT 1.640 0.345 1.810 0.935 ;
        RECT 1.640 0.765 1.810 0.935 ;
        RECT 1.640 0.765 1.925 0.935 ;
        RECT 1.755 0.765 1.925 0.935 ;
        RECT 1.755 0.765 2.040 0.935 ;
        RECT 1.870 0.765 2.040 0.935 ;
        RECT 1.870 0.765 2.045 0.935 ;
        RECT 1.875 0.765 2.045 0.935 ;
        RECT 1.875 0.765 2.045 1.105 ;
        RECT 1.875 0.935 2.045 1.105 ;
        RECT 1.875 0.935 2.045 1.275 ;
        RECT 1.875 1.105 2.045 1.275 ;
        RECT 1.875 1.105 2.155 1.275 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 1.985 1.105 2.155 1.695 ;
        RECT 1.985 1.525 2.155 1.695 ;
        RECT 1.985 1.525 2.155 2.115 ;
        RECT 1.985 1.945 2.155 2.115 ;
        RECT 1.985 1.945 2.155 2.465 ;
        RECT 1.985 2.295 2.155 2.465 ;
        RECT 2.795 1.445 2.965 2.115 ;
        RECT 2.795 1.945 2.965 2.115 ;
        RECT 2.795 1.945 2.965 2.465 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.250 0.265 0.420 0.595 ;
        RECT 0.250 0.265 0.420 0.935 ;
        RECT 0.250 0.765 0.420 0.935 ;
        RECT 0.250 0.765 0.420 1.105 ;
        RECT 0.250 0.935 0.420 1.105 ;
        RECT 0.250 0.935 0.420 1.275 ;
        RECT 0.250 1.105 0.420 1.275 ;
        RECT 0.250 1.105 0.420 1.775 ;
        RECT 0.250 1.445 0.420 1.775 ;
        RECT 0.250 1.525 0.430 1.695 ;
        RECT 0.260 1.525 0.430 1.695 ;
        RECT 0.260 1.525 0.545 1.695 ;
        RECT 0.375 1.525 0.545 1.695 ;
        RECT 0.375 1.525 0.635 1.695 ;
        RECT 0.420 1.445 0.490 1.525 ;
        RECT 0.465 1.525 0.635 1.695 ;
        RECT 0.465 1.525 0.660 1.695 ;
        RECT 0.490 1.445 0.660 1.695 ;
        RECT 0.490 1.525 0.660 1.695 ;
        RECT 1.065 1.105 1.235 1.275 ;
        RECT 1.065 1.105 1.340 1.275 ;
        RECT 1.170 1.105 1.340 1.275 ;
        RECT 1.170 1.105 1.350 1.275 ;
        RECT 1.180 1.105 1.350 1.275 ;
        RECT 1.180 1.105 1.440 1.275 ;
        RECT 1.270 0.855 1.440 1.185 ;
        RECT 1.270 0.855 1.440 1.275 ;
        RECT 1.270 1.105 1.440 1.275 ;
      LAYER met1 ;
        RECT 0.430 1.415 0.720 1.645 ;
        RECT 0.505 1.460 0.645 1.600 ;
        RECT 0.505 1.460 0.745 1.600 ;
        RECT 0.605 1.460 0.745 1.600 ;
        RECT 0.605 1.460 0.760 1.600 ;
        RECT 0.620 1.460 0.760 1.600 ;
        RECT 0.620 1.460 0.875 1.600 ;
        RECT 0.735 1.460 0.875 1.600 ;
        RECT 0.735 1.460 0.990 1.600 ;
        RECT 0.850 1.460 0.990 1.600 ;
        RECT 0.850 1.460 1.085 1.600 ;
        RECT 0.945 1.460 1.085 1.600 ;
        RECT 0.945 1.460 1.105 1.600 ;
        RECT 0.965 1.460 1.105 1.600 ;
        RECT 0.965 1.460 1.220 1.600 ;
        RECT 1.005 1.075 1.295 1.305 ;
        RECT 1.080 1.120 1.220 1.260 ;
        RECT 1.080 1.120 1.220 1.600 ;
        RECT 1.080 1.460 1.220 1.600 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.930 0.265 1.100 0.595 ;
      RECT 0.930 0.345 1.120 0.515 ;
      RECT 0.930 1.445 1.100 1.775 ;
      RECT 0.930 1.445 1.100 2.115 ;
      RECT 0.930 1.785 1.100 2.115 ;
      RECT 0.930 1.945 1.100 2.115 ;
      RECT 0.950 0.345 1.120 0.515 ;
      RECT 0.950 0.345 1.120 0.595 ;
      RECT 1.985 0.345 2.155 0.515 ;
      RECT 1.985 0.345 2.155 0.595 ;
      RECT 1.985 0.345 2.260 0.515 ;
      RECT 2.090 0.265 2.260 0.595 ;
      RECT 2.330 1.785 2.500 2.115 ;
      RECT 2.330 1.945 2.500 2.115 ;
      RECT 2.330 1.945 2.535 2.115 ;
      RECT 2.365 1.445 2.535 1.775 ;
      RECT 2.365 1.445 2.535 2.115 ;
      RECT 2.365 1.945 2.535 2.115 ;
    LAYER met1 ;
      RECT 0.870 1.755 1.160 1.985 ;
      RECT 0.890 0.395 1.180 0.625 ;
      RECT 0.945 1.800 1.085 1.940 ;
      RECT 0.945 1.800 1.105 1.940 ;
      RECT 0.965 0.440 1.105 0.580 ;
      RECT 0.965 0.440 1.220 0.580 ;
      RECT 0.965 1.800 1.105 1.940 ;
      RECT 0.965 1.800 1.220 1.940 ;
      RECT 1.080 0.440 1.220 0.580 ;
      RECT 1.080 0.440 1.325 0.580 ;
      RECT 1.080 1.800 1.220 1.940 ;
      RECT 1.080 1.800 1.325 1.940 ;
      RECT 1.185 0.440 1.325 0.580 ;
      RECT 1.185 0.440 1.335 0.580 ;
      RECT 1.185 1.800 1.325 1.940 ;
      RECT 1.185 1.800 1.335 1.940 ;
      RECT 1.195 0.440 1.335 0.580 ;
      RECT 1.195 0.440 1.425 0.580 ;
      RECT 1.195 1.800 1.335 1.940 ;
      RECT 1.195 1.800 1.425 1.940 ;
      RECT 1.285 0.440 1.425 0.580 ;
      RECT 1.285 0.440 1.450 0.580 ;
      RECT 1.285 1.800 1.425 1.940 ;
      RECT 1.285 1.800 1.450 1.940 ;
      RECT 1.310 0.440 1.450 0.580 ;
      RECT 1.310 0.440 1.540 0.580 ;
      RECT 1.310 1.800 1.450 1.940 ;
      RECT 1.310 1.800 1.540 1.940 ;
      RECT 1.400 0.440 1.540 0.580 ;
      RECT 1.400 0.440 1.565 0.580 ;
      RECT 1.400 1.800 1.540 1.940 ;
      RECT 1.400 1.800 1.565 1.940 ;
      RECT 1.425 0.440 1.565 0.580 ;
      RECT 1.425 0.440 1.680 0.580 ;
      RECT 1.425 1.800 1.565 1.940 ;
      RECT 1.425 1.800 1.680 1.940 ;
      RECT 1.465 1.415 1.755 1.645 ;
      RECT 1.540 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.795 0.580 ;
      RECT 1.540 1.460 1.680 1.600 ;
      RECT 1.540 1.460 1.795 1.600 ;
      RECT 1.540 1.800 1.680 1.940 ;
      RECT 1.540 1.800 1.795 1.940 ;
      RECT 1.655 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.910 0.580 ;
      RECT 1.655 1.460 1.795 1.600 ;
      RECT 1.655 1.460 1.910 1.600 ;
      RECT 1.655 1.800 1.795 1.940 ;
      RECT 1.655 1.800 1.910 1.940 ;
      RECT 1.770 0.440 1.910 0.580 ;
      RECT 1.770 0.440 2.025 0.580 ;
      RECT 1.770 1.460 1.910 1.600 ;
      RECT 1.770 1.460 2.025 1.600 ;
      RECT 1.770 1.800 1.910 1.940 ;
      RECT 1.770 1.800 2.025 1.940 ;
      RECT 1.885 0.440 2.025 0.580 ;
      RECT 1.885 0.440 2.030 0.580 ;
      RECT 1.885 1.460 2.025 1.600 ;
      RECT 1.885 1.460 2.030 1.600 ;
      RECT 1.885 1.800 2.025 1.940 ;
      RECT 1.885 1.800 2.030 1.940 ;
      RECT 1.890 0.440 2.030 0.580 ;
      RECT 1.890 0.440 2.140 0.580 ;
      RECT 1.890 1.460 2.030 1.600 ;
      RECT 1.890 1.460 2.140 1.600 ;
      RECT 1.890 1.800 2.030 1.940 ;
      RECT 1.890 1.800 2.140 1.940 ;
      RECT 1.925 0.395 2.215 0.625 ;
      RECT 2.000 0.440 2.140 0.580 ;
      RECT 2.000 1.460 2.140 1.600 ;
      RECT 2.000 1.460 2.245 1.600 ;
      RECT 2.000 1.800 2.140 1.940 ;
      RECT 2.000 1.800 2.245 1.940 ;
      RECT 2.105 1.460 2.245 1.600 ;
      RECT 2.105 1.460 2.255 1.600 ;
      RECT 2.105 1.800 2.245 1.940 ;
      RECT 2.105 1.800 2.255 1.940 ;
      RECT 2.115 1.460 2.255 1.600 ;
      RECT 2.115 1.460 2.370 1.600 ;
      RECT 2.115 1.800 2.255 1.940 ;
      RECT 2.115 1.800 2.370 1.940 ;
      RECT 2.230 1.460 2.370 1.600 ;
      RECT 2.230 1.460 2.485 1.600 ;
      RECT 2.230 1.800 2.370 1.940 ;
      RECT 2.230 1.800 2.485 1.940 ;
      RECT 2.270 1.755 2.560 1.985 ;
      RECT 2.345 1.460 2.485 1.600 ;
      RECT 2.345 1.460 2.520 1.600 ;
      RECT 2.345 1.800 2.485 1.940 ;
      RECT 2.380 1.120 2.520 1.260 ;
      RECT 2.380 1.120 2.520 1.600 ;
      RECT 2.380 1.120 2.600 1.260 ;
      RECT 2.380 1.460 2.520 1.600 ;
      RECT 2.460 1.120 2.600 1.260 ;
      RECT 2.460 1.120 2.715 1.260 ;
      RECT 2.575 1.120 2.715 1.260 ;
      RECT 2.575 1.120 2.735 1.260 ;
      RECT 2.595 1.120 2.735 1.260 ;
      RECT 2.595 1.120 2.830 1.260 ;
      RECT 2.690 1.120 2.830 1.260 ;
      RECT 2.690 1.120 2.860 1.260 ;
      RECT 2.720 1.120 2.860 1.260 ;
      RECT 2.720 1.120 2.945 1.260 ;
      RECT 2.805 1.120 2.945 1.260 ;
      RECT 2.805 1.120 2.950 1.260 ;
      RECT 2.810 1.120 2.950 1.260 ;
      RECT 2.810 1.120 3.060 1.260 ;
      RECT 2.920 -0.240 3.060 0.580 ;
      RECT 2.920 0.440 3.060 0.580 ;
      RECT 2.920 0.440 3.060 0.920 ;
      RECT 2.920 0.780 3.060 0.920 ;
      RECT 2.920 0.780 3.060 1.260 ;
      RECT 2.920 1.120 3.060 1.260 ;
  END
END skcell7t_schmitt_inv

END LIBRARY
