# ----------------------------------------------------------------------------
# skcell7t_tap.lef  Abstract written by skcellsynth from the drawn cell
# ----------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skcell7t_tap
  CLASS CORE WELLTAP ;
  FOREIGN skcell7t_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE skcell7t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.375 0.000 0.545 0.675 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.920 2.620 ;
      LAYER li1 ;
        RECT 0.000 2.295 0.920 2.465 ;
        RECT 0.375 1.555 0.545 2.380 ;
    END
  END VPWR
END skcell7t_tap

END LIBRARY
