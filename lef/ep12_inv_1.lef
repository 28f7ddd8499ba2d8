# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_inv_1
  CLASS CORE ;
  FOREIGN ep12_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitep12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.445 0.855 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        POLYGON 0.985 3.315 0.985 3.735 0.815 3.735 0.815 3.065 1.065 3.065 1.065 0.675 0.815 0.675 0.815 0.345 0.985 0.345 0.985 0.425 1.235 0.425 1.235 3.315 ;
    END
  END Y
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
        POLYGON 0.565 3.995 1.380 3.995 1.380 4.165 0.000 4.165 0.000 3.995 0.395 3.995 0.395 3.065 0.565 3.065 ;
        POLYGON 1.380 0.085 0.565 0.085 0.565 0.675 0.395 0.675 0.395 0.085 0.000 0.085 0.000 -0.085 1.380 -0.085 ;
  END
END ep12_inv_1
END LIBRARY
