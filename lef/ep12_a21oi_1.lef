# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_a21oi_1
  CLASS CORE ;
  FOREIGN ep12_a21oi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitep12 ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.665 1.615 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.755 2.125 1.235 2.295 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.175 1.445 1.695 1.615 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.435500 ;
    PORT
      LAYER li1 ;
        POLYGON 1.005 0.675 1.005 1.785 1.635 1.785 1.635 3.735 1.465 3.735 1.465 1.955 0.835 1.955 0.835 0.425 1.045 0.425 1.045 0.345 1.215 0.345 1.215 0.675 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.405 2.030 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.835 1.115 1.005 1.285 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.795 3.995 1.840 3.995 1.840 4.165 0.000 4.165 0.000 3.995 0.625 3.995 0.625 3.065 0.795 3.065 ;
        POLYGON 1.215 3.735 1.045 3.735 1.045 2.635 0.375 2.635 0.375 3.735 0.205 3.735 0.205 2.465 1.215 2.465 ;
        POLYGON 1.840 0.085 1.635 0.085 1.635 0.675 1.465 0.675 1.465 0.085 0.375 0.085 0.375 0.675 0.205 0.675 0.205 0.085 0.000 0.085 0.000 -0.085 1.840 -0.085 ;
  END
END ep12_a21oi_1
END LIBRARY
