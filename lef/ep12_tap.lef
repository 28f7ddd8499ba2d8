# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_tap
  CLASS CORE WELLTAP ;
  FOREIGN ep12_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitep12 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VSS
  OBS
      LAYER li1 ;
        POLYGON 0.315 3.995 0.460 3.995 0.460 4.165 0.000 4.165 0.000 3.995 0.145 3.995 0.145 3.205 0.315 3.205 ;
        POLYGON 0.460 0.085 0.315 0.085 0.315 1.555 0.145 1.555 0.145 0.085 0.000 0.085 0.000 -0.085 0.460 -0.085 ;
  END
END ep12_tap
END LIBRARY
