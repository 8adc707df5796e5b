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
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.720 0.855 0.890 1.185 ;
        RECT 0.720 0.935 1.005 1.105 ;
        RECT 0.835 0.935 1.005 1.105 ;
        RECT 0.835 0.935 1.120 1.105 ;
        RECT 0.950 0.935 1.120 1.105 ;
        RECT 0.950 0.935 1.235 1.105 ;
        RECT 1.065 0.935 1.235 1.105 ;
        RECT 1.065 0.935 1.300 1.105 ;
        RECT 1.130 0.935 1.300 1.105 ;
        RECT 1.130 0.935 1.350 1.105 ;
        RECT 1.180 0.935 1.350 1.105 ;
        RECT 1.180 0.935 1.350 1.275 ;
        RECT 1.180 1.105 1.350 1.275 ;
        RECT 1.180 1.105 1.465 1.275 ;
        RECT 1.295 1.105 1.465 1.275 ;
        RECT 2.770 1.105 2.940 1.275 ;
        RECT 2.770 1.105 2.960 1.275 ;
        RECT 2.790 1.105 2.960 1.275 ;
        RECT 2.790 1.105 3.075 1.275 ;
        RECT 2.905 1.105 3.075 1.275 ;
        RECT 2.905 1.105 3.155 1.275 ;
        RECT 2.985 1.105 3.155 1.275 ;
        RECT 2.985 1.105 3.190 1.275 ;
        RECT 3.020 1.105 3.190 1.275 ;
        RECT 3.020 1.105 3.305 1.275 ;
        RECT 3.135 0.935 3.305 1.105 ;
        RECT 3.135 0.935 3.305 1.275 ;
        RECT 3.135 0.935 3.350 1.105 ;
        RECT 3.135 1.105 3.305 1.275 ;
        RECT 3.135 1.105 3.350 1.275 ;
        RECT 3.180 0.855 3.350 1.185 ;
        RECT 3.180 1.105 3.350 1.275 ;
        RECT 3.180 1.105 3.370 1.275 ;
        RECT 3.200 1.105 3.370 1.275 ;
        RECT 3.200 1.105 3.420 1.275 ;
        RECT 3.250 1.105 3.420 1.275 ;
        RECT 3.250 1.105 3.535 1.275 ;
        RECT 3.365 1.105 3.535 1.275 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 1.560 -0.085 1.730 0.515 ;
        RECT 1.560 0.345 1.730 0.515 ;
        RECT 1.560 0.345 1.730 0.935 ;
        RECT 1.560 0.765 1.730 0.935 ;
        RECT 1.560 0.765 1.810 0.935 ;
        RECT 1.560 1.445 1.730 1.775 ;
        RECT 1.560 1.525 1.810 1.695 ;
        RECT 1.640 0.765 1.810 0.935 ;
        RECT 1.640 0.765 1.810 1.105 ;
        RECT 1.640 0.935 1.810 1.105 ;
        RECT 1.640 0.935 1.810 1.275 ;
        RECT 1.640 1.105 1.810 1.275 ;
        RECT 1.640 1.105 1.810 1.695 ;
        RECT 1.640 1.525 1.810 1.695 ;
        RECT 3.200 -0.085 3.370 0.085 ;
        RECT 3.200 -0.085 3.370 0.595 ;
        RECT 3.200 0.265 3.370 0.595 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.120 3.680 0.120 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.120 3.870 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.680 2.620 ;
      LAYER li1 ;
        RECT 0.000 2.295 3.680 2.465 ;
        RECT 1.950 0.265 2.120 0.595 ;
        RECT 1.950 0.345 2.155 0.515 ;
        RECT 1.985 0.345 2.155 0.515 ;
        RECT 1.985 0.345 2.155 0.935 ;
        RECT 1.985 0.765 2.155 0.935 ;
        RECT 1.985 0.765 2.155 1.105 ;
        RECT 1.985 0.935 2.155 1.105 ;
        RECT 1.985 0.935 2.155 1.275 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 3.135 1.525 3.305 1.695 ;
        RECT 3.135 1.525 3.305 2.115 ;
        RECT 3.135 1.525 3.350 1.695 ;
        RECT 3.135 1.945 3.305 2.115 ;
        RECT 3.135 1.945 3.305 2.465 ;
        RECT 3.135 2.295 3.305 2.465 ;
        RECT 3.180 1.525 3.350 1.695 ;
        RECT 3.180 1.525 3.370 1.695 ;
        RECT 3.200 1.445 3.370 2.115 ;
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
        RECT 0.260 0.765 0.480 0.935 ;
        RECT 0.310 0.265 0.480 0.595 ;
        RECT 0.310 0.265 0.480 0.935 ;
        RECT 0.310 0.765 0.480 0.935 ;
        RECT 0.310 0.765 0.480 1.105 ;
        RECT 0.310 0.935 0.480 1.105 ;
        RECT 0.310 0.935 0.480 1.275 ;
        RECT 0.310 1.105 0.480 1.275 ;
        RECT 0.310 1.105 0.480 1.775 ;
        RECT 0.310 1.445 0.480 1.775 ;
        RECT 0.310 1.525 0.545 1.695 ;
        RECT 0.375 1.525 0.545 1.695 ;
        RECT 0.375 1.525 0.660 1.695 ;
        RECT 0.490 1.525 0.660 1.695 ;
        RECT 0.490 1.525 0.695 1.695 ;
        RECT 0.525 1.525 0.695 1.695 ;
        RECT 0.525 1.525 0.775 1.695 ;
        RECT 0.605 1.525 0.775 1.695 ;
        RECT 0.605 1.525 0.890 1.695 ;
        RECT 0.720 1.525 0.890 1.695 ;
        RECT 1.985 1.525 2.155 1.695 ;
        RECT 1.985 1.525 2.270 1.695 ;
        RECT 2.100 1.525 2.270 1.695 ;
        RECT 2.100 1.525 2.335 1.695 ;
        RECT 2.165 1.525 2.335 1.695 ;
        RECT 2.165 1.525 2.385 1.695 ;
        RECT 2.215 1.525 2.385 1.695 ;
        RECT 2.215 1.525 2.500 1.695 ;
        RECT 2.330 0.935 2.500 1.105 ;
        RECT 2.330 0.935 2.500 1.275 ;
        RECT 2.330 0.935 2.530 1.105 ;
        RECT 2.330 1.105 2.500 1.275 ;
        RECT 2.330 1.105 2.500 1.695 ;
        RECT 2.330 1.525 2.500 1.695 ;
        RECT 2.360 0.855 2.530 1.185 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 1.130 0.265 1.300 0.595 ;
      RECT 1.130 1.445 1.300 1.775 ;
      RECT 1.130 1.525 1.350 1.695 ;
      RECT 1.180 1.525 1.350 1.695 ;
      RECT 1.180 1.525 1.350 2.115 ;
      RECT 1.180 1.945 1.350 2.115 ;
      RECT 1.180 1.945 1.465 2.115 ;
      RECT 1.295 1.945 1.465 2.115 ;
      RECT 1.295 1.945 1.515 2.115 ;
      RECT 1.345 1.945 1.515 2.115 ;
      RECT 1.345 1.945 1.580 2.115 ;
      RECT 1.410 1.945 1.580 2.115 ;
      RECT 1.410 1.945 1.695 2.115 ;
      RECT 1.525 1.945 1.695 2.115 ;
      RECT 1.525 1.945 1.730 2.115 ;
      RECT 1.560 1.945 1.730 2.115 ;
      RECT 1.560 1.945 1.810 2.115 ;
      RECT 1.640 1.945 1.810 2.115 ;
      RECT 1.640 1.945 1.925 2.115 ;
      RECT 1.755 1.945 1.925 2.115 ;
      RECT 1.755 1.945 2.040 2.115 ;
      RECT 1.870 1.945 2.040 2.115 ;
      RECT 1.870 1.945 2.120 2.115 ;
      RECT 1.950 1.945 2.120 2.115 ;
      RECT 1.950 1.945 2.155 2.115 ;
      RECT 1.985 1.945 2.155 2.115 ;
      RECT 1.985 1.945 2.270 2.115 ;
      RECT 2.100 1.945 2.270 2.115 ;
      RECT 2.100 1.945 2.335 2.115 ;
      RECT 2.165 1.945 2.335 2.115 ;
      RECT 2.165 1.945 2.385 2.115 ;
      RECT 2.215 1.945 2.385 2.115 ;
      RECT 2.215 1.945 2.500 2.115 ;
      RECT 2.330 1.945 2.500 2.115 ;
      RECT 2.330 1.945 2.530 2.115 ;
      RECT 2.360 1.945 2.530 2.115 ;
      RECT 2.360 1.945 2.615 2.115 ;
      RECT 2.445 1.945 2.615 2.115 ;
      RECT 2.445 1.945 2.730 2.115 ;
      RECT 2.560 1.945 2.730 2.115 ;
      RECT 2.560 1.945 2.845 2.115 ;
      RECT 2.675 1.525 2.845 1.695 ;
      RECT 2.675 1.525 2.845 2.115 ;
      RECT 2.675 1.525 2.940 1.695 ;
      RECT 2.675 1.945 2.845 2.115 ;
      RECT 2.770 0.265 2.940 0.595 ;
      RECT 2.770 1.445 2.940 1.775 ;
    LAYER met1 ;
      RECT 0.660 1.495 0.950 1.725 ;
      RECT 0.735 1.540 0.875 1.680 ;
      RECT 0.735 1.540 0.990 1.680 ;
      RECT 0.850 1.540 0.990 1.680 ;
      RECT 0.850 1.540 1.105 1.680 ;
      RECT 0.965 1.540 1.105 1.680 ;
      RECT 0.965 1.540 1.220 1.680 ;
      RECT 1.070 0.395 1.360 0.625 ;
      RECT 1.080 1.540 1.220 1.680 ;
      RECT 1.080 1.540 1.285 1.680 ;
      RECT 1.145 0.440 1.285 0.580 ;
      RECT 1.145 0.440 1.335 0.580 ;
      RECT 1.145 1.540 1.285 1.680 ;
      RECT 1.145 1.540 1.335 1.680 ;
      RECT 1.195 0.440 1.335 0.580 ;
      RECT 1.195 0.440 1.450 0.580 ;
      RECT 1.195 1.540 1.335 1.680 ;
      RECT 1.195 1.540 1.450 1.680 ;
      RECT 1.235 1.075 1.525 1.305 ;
      RECT 1.310 0.440 1.450 0.580 ;
      RECT 1.310 0.440 1.500 0.580 ;
      RECT 1.310 1.120 1.450 1.260 ;
      RECT 1.310 1.120 1.500 1.260 ;
      RECT 1.310 1.540 1.450 1.680 ;
      RECT 1.310 1.540 1.500 1.680 ;
      RECT 1.360 0.440 1.500 0.580 ;
      RECT 1.360 0.440 1.565 0.580 ;
      RECT 1.360 1.120 1.500 1.260 ;
      RECT 1.360 1.120 1.565 1.260 ;
      RECT 1.360 1.540 1.500 1.680 ;
      RECT 1.360 1.540 1.565 1.680 ;
      RECT 1.425 0.440 1.565 0.580 ;
      RECT 1.425 0.440 1.680 0.580 ;
      RECT 1.425 0.780 1.565 0.920 ;
      RECT 1.425 0.780 1.565 1.260 ;
      RECT 1.425 0.780 1.680 0.920 ;
      RECT 1.425 1.120 1.565 1.260 ;
      RECT 1.425 1.540 1.565 1.680 ;
      RECT 1.425 1.540 1.680 1.680 ;
      RECT 1.540 0.440 1.680 0.580 ;
      RECT 1.540 0.440 1.715 0.580 ;
      RECT 1.540 0.780 1.680 0.920 ;
      RECT 1.540 0.780 1.715 0.920 ;
      RECT 1.540 1.540 1.680 1.680 ;
      RECT 1.540 1.540 1.715 1.680 ;
      RECT 1.575 0.440 1.715 0.580 ;
      RECT 1.575 0.440 1.795 0.580 ;
      RECT 1.575 0.780 1.715 0.920 ;
      RECT 1.575 0.780 1.795 0.920 ;
      RECT 1.575 1.540 1.715 1.680 ;
      RECT 1.575 1.540 1.795 1.680 ;
      RECT 1.655 0.440 1.795 0.580 ;
      RECT 1.655 0.440 1.910 0.580 ;
      RECT 1.655 0.780 1.795 0.920 ;
      RECT 1.655 0.780 1.910 0.920 ;
      RECT 1.655 1.540 1.795 1.680 ;
      RECT 1.655 1.540 1.910 1.680 ;
      RECT 1.770 0.440 1.910 0.580 ;
      RECT 1.770 0.440 2.025 0.580 ;
      RECT 1.770 0.780 1.910 0.920 ;
      RECT 1.770 0.780 2.025 0.920 ;
      RECT 1.770 1.540 1.910 1.680 ;
      RECT 1.770 1.540 2.025 1.680 ;
      RECT 1.885 0.440 2.025 0.580 ;
      RECT 1.885 0.440 2.105 0.580 ;
      RECT 1.885 0.780 2.025 0.920 ;
      RECT 1.885 0.780 2.105 0.920 ;
      RECT 1.885 1.540 2.025 1.680 ;
      RECT 1.885 1.540 2.105 1.680 ;
      RECT 1.925 1.075 2.215 1.305 ;
      RECT 1.925 1.495 2.215 1.725 ;
      RECT 1.965 0.440 2.105 0.580 ;
      RECT 1.965 0.440 2.140 0.580 ;
      RECT 1.965 0.780 2.105 0.920 ;
      RECT 1.965 0.780 2.140 0.920 ;
      RECT 1.965 1.540 2.105 1.680 ;
      RECT 1.965 1.540 2.140 1.680 ;
      RECT 2.000 0.440 2.140 0.580 ;
      RECT 2.000 0.440 2.255 0.580 ;
      RECT 2.000 0.780 2.140 0.920 ;
      RECT 2.000 0.780 2.255 0.920 ;
      RECT 2.000 1.120 2.140 1.260 ;
      RECT 2.000 1.120 2.255 1.260 ;
      RECT 2.000 1.540 2.140 1.680 ;
      RECT 2.115 0.440 2.255 0.580 ;
      RECT 2.115 0.440 2.320 0.580 ;
      RECT 2.115 0.780 2.255 0.920 ;
      RECT 2.115 0.780 2.320 0.920 ;
      RECT 2.115 1.120 2.255 1.260 ;
      RECT 2.115 1.120 2.320 1.260 ;
      RECT 2.180 0.440 2.320 0.580 ;
      RECT 2.180 0.440 2.370 0.580 ;
      RECT 2.180 0.780 2.320 0.920 ;
      RECT 2.180 0.780 2.370 0.920 ;
      RECT 2.180 1.120 2.320 1.260 ;
      RECT 2.180 1.120 2.370 1.260 ;
      RECT 2.230 0.440 2.370 0.580 ;
      RECT 2.230 0.440 2.485 0.580 ;
      RECT 2.230 0.780 2.370 0.920 ;
      RECT 2.230 0.780 2.485 0.920 ;
      RECT 2.230 1.120 2.370 1.260 ;
      RECT 2.230 1.120 2.485 1.260 ;
      RECT 2.345 0.440 2.485 0.580 ;
      RECT 2.345 0.440 2.515 0.580 ;
      RECT 2.345 0.780 2.485 0.920 ;
      RECT 2.345 0.780 2.515 0.920 ;
      RECT 2.345 1.120 2.485 1.260 ;
      RECT 2.345 1.120 2.515 1.260 ;
      RECT 2.375 0.440 2.515 0.580 ;
      RECT 2.375 0.440 2.600 0.580 ;
      RECT 2.375 0.780 2.515 0.920 ;
      RECT 2.375 0.780 2.600 0.920 ;
      RECT 2.375 1.120 2.515 1.260 ;
      RECT 2.375 1.120 2.515 1.680 ;
      RECT 2.375 1.540 2.515 1.680 ;
      RECT 2.375 1.540 2.600 1.680 ;
      RECT 2.460 0.440 2.600 0.580 ;
      RECT 2.460 0.440 2.715 0.580 ;
      RECT 2.460 0.780 2.600 0.920 ;
      RECT 2.460 0.780 2.715 0.920 ;
      RECT 2.460 1.540 2.600 1.680 ;
      RECT 2.460 1.540 2.715 1.680 ;
      RECT 2.575 0.440 2.715 0.580 ;
      RECT 2.575 0.440 2.830 0.580 ;
      RECT 2.575 0.780 2.715 0.920 ;
      RECT 2.575 0.780 2.830 0.920 ;
      RECT 2.575 1.540 2.715 1.680 ;
      RECT 2.575 1.540 2.830 1.680 ;
      RECT 2.690 0.440 2.830 0.580 ;
      RECT 2.690 0.440 2.925 0.580 ;
      RECT 2.690 0.780 2.830 0.920 ;
      RECT 2.690 0.780 2.925 0.920 ;
      RECT 2.690 1.540 2.830 1.680 ;
      RECT 2.690 1.540 2.925 1.680 ;
      RECT 2.710 0.395 3.000 0.625 ;
      RECT 2.710 1.075 3.000 1.305 ;
      RECT 2.785 0.440 2.925 0.580 ;
      RECT 2.785 0.780 2.925 0.920 ;
      RECT 2.785 0.780 2.925 1.260 ;
      RECT 2.785 1.120 2.925 1.260 ;
      RECT 2.785 1.540 2.925 1.680 ;
      RECT 2.785 1.540 2.945 1.680 ;
      RECT 2.805 1.540 2.945 1.680 ;
      RECT 2.805 1.540 3.060 1.680 ;
      RECT 2.920 1.540 3.060 1.680 ;
      RECT 2.920 1.540 3.140 1.680 ;
      RECT 3.000 1.540 3.140 1.680 ;
      RECT 3.000 1.540 3.175 1.680 ;
      RECT 3.035 1.540 3.175 1.680 ;
      RECT 3.035 1.540 3.290 1.680 ;
      RECT 3.075 1.495 3.365 1.725 ;
      RECT 3.150 1.540 3.290 1.680 ;
  END
END skcell7t_schmitt_inv

END LIBRARY
