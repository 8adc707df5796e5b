# ----------------------------------------------------------------------------
# skcell7t_inv_x4.lef  Abstract written by skcellsynth from the drawn cell
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skcell7t_inv_x4
  CLASS CORE ;
  FOREIGN skcell7t_inv_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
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
        RECT 0.145 0.935 0.375 1.105 ;
        RECT 0.205 0.935 0.375 1.105 ;
        RECT 0.205 0.935 0.395 1.105 ;
        RECT 0.225 0.855 0.395 1.185 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.205 -0.085 0.375 0.085 ;
        RECT 0.205 -0.085 0.375 0.595 ;
        RECT 0.205 0.265 0.375 0.595 ;
        RECT 1.065 -0.085 1.235 0.595 ;
        RECT 1.065 0.265 1.235 0.595 ;
        RECT 1.925 -0.085 2.095 0.595 ;
        RECT 1.925 0.265 2.095 0.595 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.120 2.300 0.120 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.120 2.490 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
      LAYER li1 ;
        RECT 0.000 2.295 2.300 2.465 ;
        RECT 0.205 1.445 0.375 2.115 ;
        RECT 0.205 1.945 0.375 2.115 ;
        RECT 0.205 1.945 0.375 2.465 ;
        RECT 0.205 2.295 0.375 2.465 ;
        RECT 1.065 1.445 1.235 2.115 ;
        RECT 1.065 1.945 1.235 2.115 ;
        RECT 1.065 1.945 1.235 2.465 ;
        RECT 1.925 1.445 2.095 2.115 ;
        RECT 1.925 1.945 2.095 2.115 ;
        RECT 1.925 1.945 2.095 2.465 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.265 0.805 0.595 ;
        RECT 0.635 0.265 0.805 0.935 ;
        RECT 0.635 0.765 0.805 0.935 ;
        RECT 0.635 0.765 0.805 1.105 ;
        RECT 0.635 0.765 0.890 0.935 ;
        RECT 0.635 0.935 0.805 1.105 ;
        RECT 0.635 0.935 0.805 1.275 ;
        RECT 0.635 1.105 0.805 1.275 ;
        RECT 0.635 1.105 0.805 1.775 ;
        RECT 0.635 1.445 0.805 1.775 ;
        RECT 0.720 0.765 0.890 0.935 ;
        RECT 0.720 0.765 1.005 0.935 ;
        RECT 0.835 0.765 1.005 0.935 ;
        RECT 0.835 0.765 1.020 0.935 ;
        RECT 0.850 0.765 1.020 0.935 ;
        RECT 0.850 0.765 1.120 0.935 ;
        RECT 0.950 0.765 1.120 0.935 ;
        RECT 0.950 0.765 1.235 0.935 ;
        RECT 1.065 0.765 1.235 0.935 ;
        RECT 1.065 0.765 1.350 0.935 ;
        RECT 1.180 0.765 1.350 0.935 ;
        RECT 1.180 0.765 1.450 0.935 ;
        RECT 1.280 0.765 1.450 0.935 ;
        RECT 1.280 0.765 1.465 0.935 ;
        RECT 1.295 0.765 1.465 0.935 ;
        RECT 1.295 0.765 1.580 0.935 ;
        RECT 1.410 0.765 1.580 0.935 ;
        RECT 1.410 0.765 1.665 0.935 ;
        RECT 1.495 0.265 1.665 0.595 ;
        RECT 1.495 0.265 1.665 0.935 ;
        RECT 1.495 0.765 1.665 0.935 ;
        RECT 1.495 0.765 1.665 1.105 ;
        RECT 1.495 0.935 1.665 1.105 ;
        RECT 1.495 0.935 1.665 1.275 ;
        RECT 1.495 1.105 1.665 1.275 ;
        RECT 1.495 1.105 1.665 1.775 ;
        RECT 1.495 1.445 1.665 1.775 ;
    END
  END Y
END skcell7t_inv_x4

END LIBRARY
