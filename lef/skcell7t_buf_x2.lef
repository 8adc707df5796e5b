# ----------------------------------------------------------------------------
# skcell7t_buf_x2.lef  Abstract written by skcellsynth from the drawn cell
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skcell7t_buf_x2
  CLASS CORE ;
  FOREIGN skcell7t_buf_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 0.935 ;
        RECT 1.065 0.765 1.235 1.105 ;
        RECT 1.065 0.935 1.235 1.105 ;
        RECT 1.065 0.935 1.350 1.105 ;
        RECT 1.180 0.935 1.350 1.105 ;
        RECT 1.180 0.935 1.425 1.105 ;
        RECT 1.235 0.855 1.255 0.935 ;
        RECT 1.255 0.855 1.425 1.185 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.190 -0.085 0.360 0.085 ;
        RECT 0.190 -0.085 0.360 0.595 ;
        RECT 0.190 0.265 0.360 0.595 ;
        RECT 1.050 -0.085 1.220 0.595 ;
        RECT 1.050 0.265 1.220 0.595 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.120 1.840 0.120 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.120 2.030 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
      LAYER li1 ;
        RECT 0.000 2.295 1.840 2.465 ;
        RECT 0.190 1.445 0.360 2.115 ;
        RECT 0.190 1.945 0.360 2.115 ;
        RECT 0.190 1.945 0.360 2.465 ;
        RECT 0.190 2.295 0.360 2.465 ;
        RECT 1.050 1.445 1.220 2.115 ;
        RECT 1.050 1.945 1.220 2.115 ;
        RECT 1.050 1.945 1.220 2.465 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.345 0.775 0.515 ;
        RECT 0.605 0.345 0.775 0.595 ;
        RECT 0.605 0.345 0.775 0.935 ;
        RECT 0.605 0.345 0.790 0.515 ;
        RECT 0.605 0.425 0.775 0.595 ;
        RECT 0.605 0.765 0.775 0.935 ;
        RECT 0.605 0.765 0.775 1.105 ;
        RECT 0.605 0.935 0.775 1.105 ;
        RECT 0.605 0.935 0.775 1.275 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 1.105 0.775 1.695 ;
        RECT 0.605 1.525 0.775 1.695 ;
        RECT 0.605 1.525 0.790 1.695 ;
        RECT 0.620 0.265 0.790 0.595 ;
        RECT 0.620 1.445 0.790 1.775 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.210 0.855 0.380 1.185 ;
      RECT 0.210 0.855 0.380 1.275 ;
      RECT 0.210 1.105 0.380 1.275 ;
      RECT 0.210 1.105 0.430 1.275 ;
      RECT 0.260 1.105 0.430 1.275 ;
      RECT 1.480 0.265 1.650 0.595 ;
      RECT 1.480 1.445 1.650 1.775 ;
    LAYER met1 ;
      RECT 0.200 1.075 0.490 1.305 ;
      RECT 0.275 1.120 0.415 1.260 ;
      RECT 0.275 1.120 0.530 1.260 ;
      RECT 0.390 1.120 0.530 1.260 ;
      RECT 0.390 1.120 0.560 1.260 ;
      RECT 0.420 1.120 0.560 1.260 ;
      RECT 0.420 1.120 0.645 1.260 ;
      RECT 0.505 1.120 0.645 1.260 ;
      RECT 0.505 1.120 0.760 1.260 ;
      RECT 0.620 1.120 0.760 1.260 ;
      RECT 0.620 1.120 0.775 1.260 ;
      RECT 0.635 1.120 0.775 1.260 ;
      RECT 0.635 1.120 0.875 1.260 ;
      RECT 0.735 1.120 0.875 1.260 ;
      RECT 0.735 1.120 0.990 1.260 ;
      RECT 0.850 1.120 0.990 1.260 ;
      RECT 0.850 1.120 1.105 1.260 ;
      RECT 0.965 1.120 1.105 1.260 ;
      RECT 0.965 1.120 1.205 1.260 ;
      RECT 1.065 1.120 1.205 1.260 ;
      RECT 1.065 1.120 1.220 1.260 ;
      RECT 1.080 1.120 1.220 1.260 ;
      RECT 1.080 1.120 1.335 1.260 ;
      RECT 1.195 1.120 1.335 1.260 ;
      RECT 1.195 1.120 1.410 1.260 ;
      RECT 1.270 1.120 1.410 1.260 ;
      RECT 1.270 1.120 1.420 1.260 ;
      RECT 1.280 1.120 1.420 1.260 ;
      RECT 1.280 1.120 1.450 1.260 ;
      RECT 1.310 1.120 1.450 1.260 ;
      RECT 1.310 1.120 1.565 1.260 ;
      RECT 1.420 0.395 1.710 0.625 ;
      RECT 1.420 1.415 1.710 1.645 ;
      RECT 1.425 1.120 1.565 1.260 ;
      RECT 1.425 1.120 1.635 1.260 ;
      RECT 1.495 0.440 1.635 0.580 ;
      RECT 1.495 0.440 1.635 0.920 ;
      RECT 1.495 0.780 1.635 0.920 ;
      RECT 1.495 0.780 1.635 1.260 ;
      RECT 1.495 1.120 1.635 1.260 ;
      RECT 1.495 1.120 1.635 1.600 ;
      RECT 1.495 1.460 1.635 1.600 ;
  END
END skcell7t_buf_x2

END LIBRARY
