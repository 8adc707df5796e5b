# ----------------------------------------------------------------------------
# skcell7t_tiehi.lef  Abstract written by skcellsynth from the drawn cell
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skcell7t_tiehi
  CLASS CORE ;
  FOREIGN skcell7t_tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.820 1.445 0.990 1.775 ;
        RECT 0.820 1.525 1.005 1.695 ;
        RECT 0.835 1.525 1.005 1.695 ;
        RECT 0.835 1.525 1.120 1.695 ;
        RECT 0.950 1.525 1.120 1.695 ;
        RECT 0.950 1.525 1.235 1.695 ;
        RECT 0.990 1.445 1.065 1.525 ;
        RECT 1.065 1.445 1.235 1.615 ;
        RECT 1.065 1.445 1.235 1.695 ;
        RECT 1.065 1.525 1.235 1.695 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.390 -0.085 0.560 0.085 ;
        RECT 0.390 -0.085 0.560 0.595 ;
        RECT 0.390 0.265 0.560 0.595 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.120 1.380 0.120 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.120 1.570 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
      LAYER li1 ;
        RECT 0.000 2.295 1.380 2.465 ;
        RECT 0.390 1.445 0.560 2.115 ;
        RECT 0.390 1.945 0.560 2.115 ;
        RECT 0.390 1.945 0.560 2.465 ;
        RECT 0.390 2.295 0.560 2.465 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.410 0.765 0.580 0.935 ;
      RECT 0.410 0.765 0.580 1.185 ;
      RECT 0.410 0.765 0.660 0.935 ;
      RECT 0.410 0.855 0.580 1.185 ;
      RECT 0.490 0.765 0.660 0.935 ;
      RECT 0.490 0.765 0.775 0.935 ;
      RECT 0.605 0.765 0.775 0.935 ;
      RECT 0.605 0.765 0.890 0.935 ;
      RECT 0.720 0.765 0.890 0.935 ;
      RECT 0.720 0.765 0.990 0.935 ;
      RECT 0.820 0.265 0.990 0.595 ;
      RECT 0.820 0.265 0.990 0.935 ;
      RECT 0.820 0.765 0.990 0.935 ;
  END
END skcell7t_tiehi

END LIBRARY
