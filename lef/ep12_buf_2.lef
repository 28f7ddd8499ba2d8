# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_buf_2
  CLASS CORE ;
  FOREIGN ep12_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitep12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.159000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.125 0.635 2.295 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.445500 ;
    PORT
      LAYER li1 ;
        POLYGON 1.455 1.105 1.455 2.975 1.245 2.975 1.245 3.735 1.075 3.735 1.075 2.805 1.285 2.805 1.285 1.275 1.075 1.275 1.075 0.595 1.065 0.595 1.065 0.425 1.075 0.425 1.075 0.345 1.245 0.345 1.245 1.105 ;
    END
  END X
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
        POLYGON 0.795 3.995 1.495 3.995 1.495 3.405 1.665 3.405 1.665 3.995 1.840 3.995 1.840 4.165 0.000 4.165 0.000 3.995 0.625 3.995 0.625 3.405 0.795 3.405 ;
        POLYGON 0.345 1.445 1.115 1.445 1.115 1.615 1.035 1.615 1.035 2.635 0.345 2.635 0.345 3.735 0.175 3.735 0.175 2.465 0.865 2.465 0.865 1.615 0.175 1.615 0.175 0.345 0.345 0.345 ;
        POLYGON 1.840 0.085 1.665 0.085 1.665 0.675 1.495 0.675 1.495 0.085 0.795 0.085 0.795 0.675 0.625 0.675 0.625 0.085 0.000 0.085 0.000 -0.085 1.840 -0.085 ;
  END
END ep12_buf_2
END LIBRARY
