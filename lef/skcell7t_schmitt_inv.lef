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
        RECT 0.270 0.855 0.440 1.185 ;
        RECT 0.270 0.935 0.545 1.105 ;
        RECT 0.375 0.935 0.545 1.105 ;
        RECT 0.375 0.935 0.635 1.105 ;
        RECT 0.465 0.935 0.635 1.105 ;
        RECT 0.465 0.935 0.660 1.105 ;
        RECT 0.490 0.935 0.660 1.105 ;
        RECT 0.490 0.935 0.775 1.105 ;
        RECT 0.605 0.935 0.775 1.105 ;
        RECT 0.605 0.935 0.850 1.105 ;
        RECT 0.680 0.935 0.850 1.105 ;
        RECT 0.680 0.935 0.850 1.275 ;
        RECT 0.680 1.105 0.850 1.275 ;
        RECT 2.430 0.855 2.600 1.185 ;
        RECT 2.430 0.855 2.600 1.275 ;
        RECT 2.430 1.105 2.600 1.275 ;
        RECT 2.430 1.105 2.600 1.695 ;
        RECT 2.430 1.525 2.600 1.695 ;
        RECT 2.430 1.525 2.600 2.115 ;
        RECT 2.430 1.785 2.600 2.115 ;
        RECT 2.430 1.945 2.600 2.115 ;
        RECT 2.430 1.945 2.615 2.115 ;
        RECT 2.445 1.785 2.615 1.955 ;
        RECT 2.445 1.785 2.615 2.115 ;
        RECT 2.445 1.945 2.615 2.115 ;
      LAYER met1 ;
        RECT 0.620 1.075 0.910 1.305 ;
        RECT 0.695 1.120 0.835 1.260 ;
        RECT 0.695 1.120 0.875 1.260 ;
        RECT 0.735 1.120 0.875 1.260 ;
        RECT 0.735 1.120 0.990 1.260 ;
        RECT 0.850 1.120 0.990 1.260 ;
        RECT 0.850 1.120 1.105 1.260 ;
        RECT 0.965 1.120 1.105 1.260 ;
        RECT 0.965 1.120 1.175 1.260 ;
        RECT 1.035 1.120 1.175 1.260 ;
        RECT 1.035 1.120 1.220 1.260 ;
        RECT 1.080 1.120 1.220 1.260 ;
        RECT 1.080 1.120 1.325 1.260 ;
        RECT 1.185 1.120 1.325 1.260 ;
        RECT 1.185 1.120 1.325 1.600 ;
        RECT 1.185 1.460 1.325 1.600 ;
        RECT 1.185 1.460 1.335 1.600 ;
        RECT 1.195 1.460 1.335 1.600 ;
        RECT 1.195 1.460 1.335 1.940 ;
        RECT 1.195 1.800 1.335 1.940 ;
        RECT 1.195 1.800 1.450 1.940 ;
        RECT 1.310 1.800 1.450 1.940 ;
        RECT 1.310 1.800 1.540 1.940 ;
        RECT 1.400 1.800 1.540 1.940 ;
        RECT 1.400 1.800 1.565 1.940 ;
        RECT 1.425 1.800 1.565 1.940 ;
        RECT 1.425 1.800 1.680 1.940 ;
        RECT 1.540 1.800 1.680 1.940 ;
        RECT 1.540 1.800 1.795 1.940 ;
        RECT 1.655 1.800 1.795 1.940 ;
        RECT 1.655 1.800 1.815 1.940 ;
        RECT 1.675 1.800 1.815 1.940 ;
        RECT 1.675 1.800 1.910 1.940 ;
        RECT 1.770 1.800 1.910 1.940 ;
        RECT 1.770 1.800 2.025 1.940 ;
        RECT 1.885 1.800 2.025 1.940 ;
        RECT 1.885 1.800 2.030 1.940 ;
        RECT 1.890 1.800 2.030 1.940 ;
        RECT 1.890 1.800 2.140 1.940 ;
        RECT 2.000 1.800 2.140 1.940 ;
        RECT 2.000 1.800 2.245 1.940 ;
        RECT 2.105 1.800 2.245 1.940 ;
        RECT 2.105 1.800 2.255 1.940 ;
        RECT 2.115 1.800 2.255 1.940 ;
        RECT 2.115 1.800 2.370 1.940 ;
        RECT 2.230 1.800 2.370 1.940 ;
        RECT 2.230 1.800 2.485 1.940 ;
        RECT 2.345 1.800 2.485 1.940 ;
        RECT 2.345 1.800 2.585 1.940 ;
        RECT 2.370 1.755 2.660 1.985 ;
        RECT 2.445 1.800 2.585 1.940 ;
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
        RECT 0.250 -0.085 0.420 0.085 ;
        RECT 0.250 -0.085 0.420 0.595 ;
        RECT 0.250 0.265 0.420 0.595 ;
        RECT 1.660 1.445 1.830 1.775 ;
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
        RECT 0.250 1.445 0.420 2.115 ;
        RECT 0.250 1.525 0.430 1.695 ;
        RECT 0.250 1.945 0.420 2.115 ;
        RECT 0.250 1.945 0.420 2.465 ;
        RECT 0.250 2.295 0.420 2.465 ;
        RECT 0.260 1.525 0.430 1.695 ;
        RECT 0.260 1.525 0.440 1.695 ;
        RECT 0.270 1.445 0.440 1.695 ;
        RECT 0.270 1.525 0.440 1.695 ;
        RECT 1.385 0.265 1.555 0.595 ;
        RECT 1.385 0.265 1.555 0.935 ;
        RECT 1.385 0.765 1.555 0.935 ;
        RECT 1.385 0.765 1.580 0.935 ;
        RECT 1.410 0.765 1.580 0.935 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.020 0.855 1.190 1.185 ;
        RECT 1.020 0.855 1.190 1.275 ;
        RECT 1.020 1.105 1.190 1.275 ;
        RECT 1.020 1.105 1.235 1.275 ;
        RECT 1.065 1.105 1.235 1.275 ;
        RECT 1.065 1.105 1.340 1.275 ;
        RECT 1.170 1.105 1.340 1.275 ;
        RECT 1.170 1.105 1.350 1.275 ;
        RECT 1.180 1.105 1.350 1.275 ;
        RECT 1.180 1.105 1.465 1.275 ;
        RECT 1.295 1.105 1.465 1.275 ;
        RECT 1.295 1.105 1.555 1.275 ;
        RECT 1.385 1.105 1.555 1.275 ;
        RECT 1.385 1.105 1.580 1.275 ;
        RECT 1.410 1.105 1.580 1.275 ;
        RECT 1.410 1.105 1.695 1.275 ;
        RECT 1.525 1.105 1.695 1.275 ;
        RECT 1.525 1.105 1.810 1.275 ;
        RECT 1.640 1.105 1.810 1.275 ;
        RECT 1.640 1.105 1.830 1.275 ;
        RECT 1.660 1.105 1.830 1.275 ;
        RECT 1.660 1.105 1.925 1.275 ;
        RECT 1.755 1.105 1.925 1.275 ;
        RECT 1.755 1.105 2.040 1.275 ;
        RECT 1.870 1.105 2.040 1.275 ;
        RECT 1.870 1.105 2.045 1.275 ;
        RECT 1.875 1.105 2.045 1.275 ;
        RECT 1.875 1.105 2.155 1.275 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 1.985 1.105 2.260 1.275 ;
        RECT 2.090 1.105 2.260 1.275 ;
        RECT 2.430 0.345 2.600 0.515 ;
        RECT 2.430 0.345 2.600 0.595 ;
        RECT 2.430 0.345 2.615 0.515 ;
        RECT 2.445 0.345 2.615 0.515 ;
        RECT 2.445 0.345 2.730 0.515 ;
        RECT 2.560 0.345 2.730 0.515 ;
        RECT 2.560 0.345 2.750 0.515 ;
        RECT 2.580 0.345 2.750 0.515 ;
        RECT 2.580 0.345 2.845 0.515 ;
        RECT 2.675 0.345 2.845 0.515 ;
        RECT 2.675 0.345 2.960 0.515 ;
        RECT 2.790 0.345 2.960 0.515 ;
        RECT 2.790 0.345 2.965 0.515 ;
        RECT 2.795 0.265 2.965 0.595 ;
        RECT 2.795 0.265 2.965 0.935 ;
        RECT 2.795 0.765 2.965 0.935 ;
        RECT 2.795 0.765 2.965 1.105 ;
        RECT 2.795 0.935 2.965 1.105 ;
        RECT 2.795 0.935 2.965 1.275 ;
        RECT 2.795 1.105 2.965 1.275 ;
        RECT 2.795 1.105 2.965 1.775 ;
        RECT 2.795 1.445 2.965 1.775 ;
        RECT 2.795 1.525 3.075 1.695 ;
        RECT 2.905 1.525 3.075 1.695 ;
        RECT 2.905 1.525 3.075 2.115 ;
        RECT 2.905 1.785 3.075 1.955 ;
        RECT 2.905 1.785 3.075 2.115 ;
        RECT 2.905 1.945 3.075 2.115 ;
      LAYER met1 ;
        RECT 2.030 1.075 2.320 1.305 ;
        RECT 2.105 0.780 2.245 0.920 ;
        RECT 2.105 0.780 2.245 1.260 ;
        RECT 2.105 0.780 2.255 0.920 ;
        RECT 2.105 1.120 2.245 1.260 ;
        RECT 2.115 0.780 2.255 0.920 ;
        RECT 2.115 0.780 2.370 0.920 ;
        RECT 2.230 0.780 2.370 0.920 ;
        RECT 2.230 0.780 2.485 0.920 ;
        RECT 2.345 0.440 2.485 0.580 ;
        RECT 2.345 0.440 2.485 0.920 ;
        RECT 2.345 0.440 2.585 0.580 ;
        RECT 2.345 0.780 2.485 0.920 ;
        RECT 2.370 0.395 2.660 0.625 ;
        RECT 2.445 0.440 2.585 0.580 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.680 0.265 0.850 0.595 ;
      RECT 0.680 0.345 0.890 0.515 ;
      RECT 0.680 1.445 0.850 1.775 ;
      RECT 0.680 1.525 0.890 1.695 ;
      RECT 0.720 0.345 0.890 0.515 ;
      RECT 0.720 0.345 1.005 0.515 ;
      RECT 0.720 1.525 0.890 1.695 ;
      RECT 0.720 1.525 1.005 1.695 ;
      RECT 0.835 0.345 1.005 0.515 ;
      RECT 0.835 0.345 1.120 0.515 ;
      RECT 0.835 1.525 1.005 1.695 ;
      RECT 0.835 1.525 1.120 1.695 ;
      RECT 0.950 0.345 1.120 0.515 ;
      RECT 0.950 0.345 1.190 0.515 ;
      RECT 0.950 1.525 1.120 1.695 ;
      RECT 0.950 1.525 1.190 1.695 ;
      RECT 1.020 0.345 1.190 0.515 ;
      RECT 1.020 0.345 1.190 0.595 ;
      RECT 1.020 1.525 1.190 1.695 ;
      RECT 1.020 1.525 1.235 1.695 ;
      RECT 1.065 1.525 1.235 1.695 ;
      RECT 1.065 1.525 1.340 1.695 ;
      RECT 1.170 1.525 1.340 1.695 ;
      RECT 1.170 1.525 1.350 1.695 ;
      RECT 1.180 1.525 1.350 1.695 ;
      RECT 1.180 1.525 1.465 1.695 ;
      RECT 1.295 1.525 1.465 1.695 ;
      RECT 1.295 1.525 1.465 2.115 ;
      RECT 1.295 1.945 1.465 2.115 ;
      RECT 1.295 1.945 1.555 2.115 ;
      RECT 1.385 1.945 1.555 2.115 ;
      RECT 1.385 1.945 1.580 2.115 ;
      RECT 1.410 1.945 1.580 2.115 ;
      RECT 1.410 1.945 1.695 2.115 ;
      RECT 1.525 1.945 1.695 2.115 ;
      RECT 1.525 1.945 1.810 2.115 ;
      RECT 1.640 1.945 1.810 2.115 ;
      RECT 1.640 1.945 1.830 2.115 ;
      RECT 1.660 1.945 1.830 2.115 ;
      RECT 1.660 1.945 1.925 2.115 ;
      RECT 1.755 1.945 1.925 2.115 ;
      RECT 1.755 1.945 2.040 2.115 ;
      RECT 1.870 1.945 2.040 2.115 ;
      RECT 1.870 1.945 2.045 2.115 ;
      RECT 1.875 0.345 2.045 0.515 ;
      RECT 1.875 0.345 2.045 0.595 ;
      RECT 1.875 0.345 2.155 0.515 ;
      RECT 1.875 1.945 2.045 2.115 ;
      RECT 1.875 1.945 2.155 2.115 ;
      RECT 1.985 0.345 2.155 0.515 ;
      RECT 1.985 0.345 2.260 0.515 ;
      RECT 1.985 1.945 2.155 2.115 ;
      RECT 1.985 1.945 2.260 2.115 ;
      RECT 2.045 0.515 2.090 0.595 ;
      RECT 2.090 0.265 2.260 0.595 ;
      RECT 2.090 1.445 2.260 1.775 ;
      RECT 2.090 1.445 2.260 2.115 ;
      RECT 2.090 1.945 2.260 2.115 ;
    LAYER met1 ;
      RECT 0.210 1.415 0.500 1.645 ;
      RECT 0.285 0.780 0.425 0.920 ;
      RECT 0.285 0.780 0.425 1.260 ;
      RECT 0.285 0.780 0.530 0.920 ;
      RECT 0.285 1.120 0.425 1.260 ;
      RECT 0.285 1.120 0.425 1.600 ;
      RECT 0.285 1.460 0.425 1.600 ;
      RECT 0.390 0.780 0.530 0.920 ;
      RECT 0.390 0.780 0.620 0.920 ;
      RECT 0.480 0.780 0.620 0.920 ;
      RECT 0.480 0.780 0.645 0.920 ;
      RECT 0.505 0.780 0.645 0.920 ;
      RECT 0.505 0.780 0.760 0.920 ;
      RECT 0.620 0.780 0.760 0.920 ;
      RECT 0.620 0.780 0.835 0.920 ;
      RECT 0.695 0.780 0.835 0.920 ;
      RECT 0.695 0.780 0.875 0.920 ;
      RECT 0.735 0.780 0.875 0.920 ;
      RECT 0.735 0.780 0.990 0.920 ;
      RECT 0.850 0.780 0.990 0.920 ;
      RECT 0.850 0.780 1.105 0.920 ;
      RECT 0.960 0.395 1.250 0.625 ;
      RECT 0.965 0.780 1.105 0.920 ;
      RECT 0.965 0.780 1.175 0.920 ;
      RECT 1.035 0.440 1.175 0.580 ;
      RECT 1.035 0.440 1.220 0.580 ;
      RECT 1.035 0.780 1.175 0.920 ;
      RECT 1.035 0.780 1.220 0.920 ;
      RECT 1.080 0.440 1.220 0.580 ;
      RECT 1.080 0.440 1.325 0.580 ;
      RECT 1.080 0.780 1.220 0.920 ;
      RECT 1.080 0.780 1.325 0.920 ;
      RECT 1.185 0.440 1.325 0.580 ;
      RECT 1.185 0.440 1.335 0.580 ;
      RECT 1.185 0.780 1.325 0.920 ;
      RECT 1.185 0.780 1.335 0.920 ;
      RECT 1.195 0.440 1.335 0.580 ;
      RECT 1.195 0.440 1.450 0.580 ;
      RECT 1.195 0.780 1.335 0.920 ;
      RECT 1.195 0.780 1.450 0.920 ;
      RECT 1.310 0.440 1.450 0.580 ;
      RECT 1.310 0.440 1.540 0.580 ;
      RECT 1.310 0.780 1.450 0.920 ;
      RECT 1.310 0.780 1.540 0.920 ;
      RECT 1.350 0.735 1.640 0.965 ;
      RECT 1.400 0.440 1.540 0.580 ;
      RECT 1.400 0.440 1.565 0.580 ;
      RECT 1.400 0.780 1.540 0.920 ;
      RECT 1.400 0.780 1.565 0.920 ;
      RECT 1.425 0.440 1.565 0.580 ;
      RECT 1.425 0.440 1.680 0.580 ;
      RECT 1.425 0.780 1.565 0.920 ;
      RECT 1.540 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.795 0.580 ;
      RECT 1.600 1.415 1.890 1.645 ;
      RECT 1.655 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.815 0.580 ;
      RECT 1.675 0.440 1.815 0.580 ;
      RECT 1.675 0.440 1.910 0.580 ;
      RECT 1.675 1.460 1.815 1.600 ;
      RECT 1.675 1.460 1.910 1.600 ;
      RECT 1.770 0.440 1.910 0.580 ;
      RECT 1.770 0.440 2.025 0.580 ;
      RECT 1.770 1.460 1.910 1.600 ;
      RECT 1.770 1.460 2.025 1.600 ;
      RECT 1.815 0.395 2.105 0.625 ;
      RECT 1.885 0.440 2.025 0.580 ;
      RECT 1.885 0.440 2.030 0.580 ;
      RECT 1.885 1.460 2.025 1.600 ;
      RECT 1.885 1.460 2.030 1.600 ;
      RECT 1.890 0.440 2.030 0.580 ;
      RECT 1.890 1.460 2.030 1.600 ;
      RECT 1.890 1.460 2.140 1.600 ;
      RECT 2.000 1.460 2.140 1.600 ;
      RECT 2.000 1.460 2.245 1.600 ;
      RECT 2.105 1.460 2.245 1.600 ;
      RECT 2.105 1.460 2.255 1.600 ;
      RECT 2.115 1.460 2.255 1.600 ;
      RECT 2.115 1.460 2.370 1.600 ;
      RECT 2.230 1.460 2.370 1.600 ;
      RECT 2.230 1.460 2.485 1.600 ;
      RECT 2.345 1.460 2.485 1.600 ;
      RECT 2.345 1.460 2.585 1.600 ;
      RECT 2.445 1.460 2.585 1.600 ;
      RECT 2.445 1.460 2.600 1.600 ;
      RECT 2.460 1.460 2.600 1.600 ;
      RECT 2.460 1.460 2.715 1.600 ;
      RECT 2.575 1.460 2.715 1.600 ;
      RECT 2.575 1.460 2.735 1.600 ;
      RECT 2.595 1.120 2.735 1.260 ;
      RECT 2.595 1.120 2.735 1.600 ;
      RECT 2.595 1.120 2.830 1.260 ;
      RECT 2.595 1.460 2.735 1.600 ;
      RECT 2.690 1.120 2.830 1.260 ;
      RECT 2.690 1.120 2.945 1.260 ;
      RECT 2.805 1.120 2.945 1.260 ;
      RECT 2.805 1.120 2.950 1.260 ;
      RECT 2.810 -0.240 2.950 0.580 ;
      RECT 2.810 0.440 2.950 0.580 ;
      RECT 2.810 0.440 2.950 0.920 ;
      RECT 2.810 0.780 2.950 0.920 ;
      RECT 2.810 0.780 2.950 1.260 ;
      RECT 2.810 1.120 2.950 1.260 ;
  END
END skcell7t_schmitt_inv

END LIBRARY
