# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_tie
  CLASS CORE ;
  FOREIGN ep12_tie ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitep12 ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260000 ;
    PORT
      LAYER li1 ;
        POLYGON 0.185 3.735 0.185 3.315 0.145 3.315 0.145 3.145 0.185 3.145 0.185 3.065 0.355 3.065 0.355 3.735 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.150000 ;
    ANTENNADIFFAREA 0.169000 ;
    PORT
      LAYER li1 ;
        POLYGON 0.315 1.615 0.315 1.445 0.605 1.445 0.605 0.345 0.775 0.345 0.775 1.615 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.405 1.570 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.605 1.115 0.775 1.285 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.775 3.995 1.380 3.995 1.380 4.165 0.000 4.165 0.000 3.995 0.605 3.995 0.605 3.065 0.775 3.065 ;
        POLYGON 1.195 3.735 1.025 3.735 1.025 2.295 0.735 2.295 0.735 2.125 1.195 2.125 ;
        POLYGON 1.380 0.085 1.195 0.085 1.195 0.675 1.025 0.675 1.025 0.085 0.000 0.085 0.000 -0.085 1.380 -0.085 ;
  END
END ep12_tie
END LIBRARY
