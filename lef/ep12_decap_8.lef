# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_decap_8
  CLASS CORE SPACER ;
  FOREIGN ep12_decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitep12 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.405 3.870 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.755 1.115 1.925 1.285 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.405 2.890 0.345 2.890 0.345 3.995 3.335 3.995 3.335 2.725 3.505 2.725 3.505 3.995 3.680 3.995 3.680 4.165 0.000 4.165 0.000 3.995 0.175 3.995 0.175 2.725 0.235 2.725 0.235 1.365 0.405 1.365 ;
        POLYGON 3.680 0.085 3.505 0.085 3.505 1.015 3.445 1.015 3.445 2.375 3.275 2.375 3.275 0.850 3.335 0.850 3.335 0.085 0.345 0.085 0.345 1.015 0.175 1.015 0.175 0.085 0.000 0.085 0.000 -0.085 3.680 -0.085 ;
  END
END ep12_decap_8
END LIBRARY
