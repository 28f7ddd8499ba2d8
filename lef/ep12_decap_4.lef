# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_decap_4
  CLASS CORE SPACER ;
  FOREIGN ep12_decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitep12 ;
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
        POLYGON 0.405 2.890 0.345 2.890 0.345 3.995 1.495 3.995 1.495 2.725 1.665 2.725 1.665 3.995 1.840 3.995 1.840 4.165 0.000 4.165 0.000 3.995 0.175 3.995 0.175 2.725 0.235 2.725 0.235 1.365 0.405 1.365 ;
        POLYGON 1.840 0.085 1.665 0.085 1.665 1.015 1.605 1.015 1.605 2.375 1.435 2.375 1.435 0.850 1.495 0.850 1.495 0.085 0.345 0.085 0.345 1.015 0.175 1.015 0.175 0.085 0.000 0.085 0.000 -0.085 1.840 -0.085 ;
  END
END ep12_decap_4
END LIBRARY
