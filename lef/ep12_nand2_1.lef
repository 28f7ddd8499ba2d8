# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_nand2_1
  CLASS CORE ;
  FOREIGN ep12_nand2_1 ;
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
        RECT 0.145 1.445 0.645 1.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.735 2.125 1.235 2.295 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.439000 ;
    PORT
      LAYER li1 ;
        POLYGON 0.985 1.105 0.985 1.955 0.565 1.955 0.565 2.465 0.775 2.465 0.775 3.735 0.605 3.735 0.605 2.635 0.395 2.635 0.395 1.785 0.815 1.785 0.815 1.275 0.185 1.275 0.185 0.345 0.355 0.345 0.355 1.105 ;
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
        POLYGON 0.355 3.995 1.025 3.995 1.025 3.065 1.195 3.065 1.195 3.995 1.380 3.995 1.380 4.165 0.000 4.165 0.000 3.995 0.185 3.995 0.185 3.065 0.355 3.065 ;
        POLYGON 1.380 0.085 1.195 0.085 1.195 0.675 1.025 0.675 1.025 0.085 0.000 0.085 0.000 -0.085 1.380 -0.085 ;
  END
END ep12_nand2_1
END LIBRARY
