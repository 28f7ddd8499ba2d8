# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_dfbbp_1
  CLASS CORE ;
  FOREIGN ep12_dfbbp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.960 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitep12 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.218400 ;
    PORT
      LAYER li1 ;
        POLYGON 4.455 0.675 4.455 1.105 4.915 1.105 4.915 2.635 4.425 2.635 4.425 3.405 4.635 3.405 4.635 3.735 4.465 3.735 4.465 3.655 4.255 3.655 4.255 2.465 4.745 2.465 4.745 1.275 4.285 1.275 4.285 0.425 4.465 0.425 4.465 0.345 4.635 0.345 4.635 0.675 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.715 1.445 1.235 1.615 ;
    END
  END CLK
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        POLYGON 2.075 1.615 2.075 1.445 2.445 1.445 2.445 0.765 2.615 0.765 2.615 1.615 ;
    END
  END SET_B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 5.115 1.445 5.835 1.615 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        POLYGON 10.745 2.635 10.535 2.635 10.535 3.735 10.365 3.735 10.365 2.465 10.575 2.465 10.575 1.785 10.995 1.785 10.995 1.105 11.165 1.105 11.165 1.955 10.745 1.955 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.775500 ;
    PORT
      LAYER li1 ;
        POLYGON 11.185 0.595 11.185 0.425 11.415 0.425 11.415 0.345 11.585 0.345 11.585 3.735 11.415 3.735 11.415 0.595 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 11.960 4.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.960 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.405 12.150 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 5.895 1.115 6.065 1.285 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 10.955 3.995 11.960 3.995 11.960 4.165 0.000 4.165 0.000 3.995 1.005 3.995 1.005 3.405 1.175 3.405 1.175 3.995 2.365 3.995 2.365 3.405 2.535 3.405 2.535 3.995 5.405 3.995 5.405 3.405 5.575 3.405 5.575 3.995 8.385 3.995 8.385 3.405 8.555 3.405 8.555 3.995 9.385 3.995 9.385 3.405 9.555 3.405 9.555 3.995 10.785 3.995 10.785 3.065 10.955 3.065 ;
        POLYGON 0.545 2.125 1.005 2.125 1.005 1.785 1.175 1.785 1.175 2.125 1.465 2.125 1.465 2.295 0.545 2.295 0.545 3.735 0.375 3.735 0.375 1.615 0.145 1.615 0.145 1.445 0.375 1.445 0.375 0.345 0.545 0.345 ;
        POLYGON 3.165 3.735 2.995 3.735 2.995 3.655 2.905 3.655 2.905 3.485 2.995 3.485 2.995 0.345 3.165 0.345 ;
        RECT 7.715 0.345 7.885 3.735 ;
        RECT 3.835 0.345 4.005 3.735 ;
        RECT 4.985 3.405 5.155 3.735 ;
        RECT 6.035 0.345 6.205 3.735 ;
        POLYGON 7.045 1.105 7.465 1.105 7.465 1.275 7.045 1.275 7.045 3.735 6.875 3.735 6.875 0.345 7.045 0.345 ;
        POLYGON 9.305 2.975 9.055 2.975 9.055 3.735 8.885 3.735 8.885 2.805 9.135 2.805 9.135 2.125 9.305 2.125 ;
        RECT 9.845 3.405 10.015 3.735 ;
        RECT 1.945 3.405 2.115 3.735 ;
        POLYGON 1.595 1.785 2.115 1.785 2.115 2.635 1.595 2.635 1.595 3.735 1.425 3.735 1.425 2.465 1.945 2.465 1.945 1.955 1.425 1.955 1.425 0.345 1.595 0.345 ;
        RECT 3.415 2.465 3.585 3.655 ;
        POLYGON 7.545 2.295 7.465 2.295 7.465 3.315 7.295 3.315 7.295 2.295 7.215 2.295 7.215 2.125 7.545 2.125 ;
        POLYGON 5.865 2.295 5.835 2.295 5.835 2.975 4.985 2.975 4.985 2.805 5.665 2.805 5.665 2.295 5.535 2.295 5.535 2.125 5.865 2.125 ;
        POLYGON 8.885 2.295 8.805 2.295 8.805 2.635 8.595 2.635 8.595 2.975 8.425 2.975 8.425 2.465 8.635 2.465 8.635 2.295 8.555 2.295 8.555 2.125 8.885 2.125 ;
        POLYGON 2.825 2.295 2.745 2.295 2.745 2.635 2.575 2.635 2.575 2.295 2.495 2.295 2.495 2.125 2.825 2.125 ;
        RECT 4.175 2.125 4.505 2.295 ;
        POLYGON 3.535 2.125 3.665 2.125 3.665 2.295 3.335 2.295 3.335 2.125 3.365 2.125 3.365 1.785 3.535 1.785 ;
        POLYGON 6.625 2.125 6.705 2.125 6.705 2.295 6.375 2.295 6.375 2.125 6.455 2.125 6.455 1.785 6.625 1.785 ;
        RECT 10.915 2.125 11.245 2.295 ;
        POLYGON 8.305 1.445 8.385 1.445 8.385 1.615 8.305 1.615 8.305 2.295 8.135 2.295 8.135 1.615 8.055 1.615 8.055 1.445 8.135 1.445 8.135 0.425 8.305 0.425 ;
        POLYGON 8.885 1.615 8.805 1.615 8.805 1.785 9.805 1.785 9.805 2.125 9.885 2.125 9.885 2.295 9.555 2.295 9.555 2.125 9.635 2.125 9.635 1.955 8.635 1.955 8.635 1.615 8.555 1.615 8.555 1.445 8.885 1.445 ;
        POLYGON 7.545 1.615 7.465 1.615 7.465 1.955 7.295 1.955 7.295 1.615 7.215 1.615 7.215 1.445 7.545 1.445 ;
        POLYGON 9.975 1.445 10.825 1.445 10.825 1.615 9.555 1.615 9.555 1.445 9.805 1.445 9.805 1.105 9.975 1.105 ;
        POLYGON 9.515 1.275 9.305 1.275 9.305 1.445 9.385 1.445 9.385 1.615 9.055 1.615 9.055 1.445 9.135 1.445 9.135 1.105 9.345 1.105 9.345 0.765 9.515 0.765 ;
        POLYGON 6.625 1.445 6.705 1.445 6.705 1.615 6.375 1.615 6.375 1.445 6.455 1.445 6.455 0.425 6.625 0.425 ;
        RECT 4.175 1.445 4.505 1.615 ;
        POLYGON 3.535 1.445 3.665 1.445 3.665 1.615 3.335 1.615 3.335 1.445 3.365 1.445 3.365 0.425 3.535 0.425 ;
        RECT 10.365 0.345 10.535 1.275 ;
        POLYGON 11.960 0.085 10.955 0.085 10.955 0.675 10.785 0.675 10.785 0.085 9.055 0.085 9.055 0.675 8.885 0.675 8.885 0.085 5.155 0.085 5.155 0.675 4.985 0.675 4.985 0.085 2.115 0.085 2.115 0.675 1.945 0.675 1.945 0.085 1.175 0.085 1.175 0.675 1.005 0.675 1.005 0.085 0.000 0.085 0.000 -0.085 11.960 -0.085 ;
        RECT 9.845 0.345 10.015 0.675 ;
      LAYER met1 ;
        POLYGON 7.945 3.500 9.785 3.500 9.785 3.455 10.075 3.455 10.075 3.685 9.785 3.685 9.785 3.640 7.945 3.640 7.945 3.685 7.655 3.685 7.655 3.455 7.945 3.455 ;
        POLYGON 2.175 3.500 2.845 3.500 2.845 3.455 3.135 3.455 3.135 3.685 2.845 3.685 2.845 3.640 2.175 3.640 2.175 3.685 1.885 3.685 1.885 3.455 2.175 3.455 ;
        POLYGON 3.645 3.500 4.925 3.500 4.925 3.455 5.215 3.455 5.215 3.500 5.975 3.500 5.975 3.455 6.265 3.455 6.265 3.685 5.975 3.685 5.975 3.640 5.215 3.640 5.215 3.685 4.925 3.685 4.925 3.640 3.645 3.640 3.645 3.685 3.355 3.685 3.355 3.455 3.645 3.455 ;
        POLYGON 1.655 3.160 7.235 3.160 7.235 3.115 7.525 3.115 7.525 3.345 7.235 3.345 7.235 3.300 1.655 3.300 1.655 3.345 1.365 3.345 1.365 3.115 1.655 3.115 ;
        POLYGON 7.105 2.820 8.365 2.820 8.365 2.775 8.655 2.775 8.655 3.005 8.365 3.005 8.365 2.960 7.105 2.960 7.105 3.005 6.815 3.005 6.815 2.775 7.105 2.775 ;
        POLYGON 4.065 2.820 4.925 2.820 4.925 2.775 5.215 2.775 5.215 3.005 4.925 3.005 4.925 2.960 4.065 2.960 4.065 3.005 3.775 3.005 3.775 2.775 4.065 2.775 ;
        POLYGON 2.805 2.480 3.355 2.480 3.355 2.435 3.645 2.435 3.645 2.665 3.355 2.665 3.355 2.620 2.805 2.620 2.805 2.665 2.515 2.665 2.515 2.435 2.805 2.435 ;
        POLYGON 2.175 2.140 4.195 2.140 4.195 2.095 4.485 2.095 4.485 2.325 4.195 2.325 4.195 2.280 2.175 2.280 2.175 2.325 1.885 2.325 1.885 2.095 2.175 2.095 ;
        POLYGON 8.365 2.140 9.075 2.140 9.075 2.095 9.365 2.095 9.365 2.140 10.935 2.140 10.935 2.095 11.225 2.095 11.225 2.325 10.935 2.325 10.935 2.280 9.365 2.280 9.365 2.325 9.075 2.325 9.075 2.280 8.365 2.280 8.365 2.325 8.075 2.325 8.075 2.095 8.365 2.095 ;
        POLYGON 1.235 1.800 3.305 1.800 3.305 1.755 3.595 1.755 3.595 1.800 6.395 1.800 6.395 1.755 6.685 1.755 6.685 1.800 7.235 1.800 7.235 1.755 7.525 1.755 7.525 1.985 7.235 1.985 7.235 1.940 6.685 1.940 6.685 1.985 6.395 1.985 6.395 1.940 3.595 1.940 3.595 1.985 3.305 1.985 3.305 1.940 1.235 1.940 1.235 1.985 0.945 1.985 0.945 1.755 1.235 1.755 ;
        POLYGON 0.375 1.460 4.195 1.460 4.195 1.415 4.485 1.415 4.485 1.645 4.195 1.645 4.195 1.600 0.375 1.600 0.375 1.645 0.085 1.645 0.085 1.415 0.375 1.415 ;
        POLYGON 5.895 1.460 8.575 1.460 8.575 1.415 8.865 1.415 8.865 1.645 8.575 1.645 8.575 1.600 5.895 1.600 5.895 1.645 5.605 1.645 5.605 1.415 5.895 1.415 ;
        POLYGON 10.595 1.120 10.935 1.120 10.935 1.075 11.225 1.075 11.225 1.305 10.935 1.305 10.935 1.260 10.595 1.260 10.595 1.305 10.305 1.305 10.305 1.075 10.595 1.075 ;
        POLYGON 7.525 1.120 9.745 1.120 9.745 1.075 10.035 1.075 10.035 1.305 9.745 1.305 9.745 1.260 7.525 1.260 7.525 1.305 7.235 1.305 7.235 1.075 7.525 1.075 ;
        POLYGON 2.675 0.780 9.285 0.780 9.285 0.735 9.575 0.735 9.575 0.965 9.285 0.965 9.285 0.920 2.675 0.920 2.675 0.965 2.385 0.965 2.385 0.735 2.675 0.735 ;
        POLYGON 1.655 0.440 3.305 0.440 3.305 0.395 3.595 0.395 3.595 0.440 6.395 0.440 6.395 0.395 6.685 0.395 6.685 0.625 6.395 0.625 6.395 0.580 3.595 0.580 3.595 0.625 3.305 0.625 3.305 0.580 1.655 0.580 1.655 0.625 1.365 0.625 1.365 0.395 1.655 0.395 ;
        POLYGON 8.365 0.440 9.785 0.440 9.785 0.395 10.075 0.395 10.075 0.625 9.785 0.625 9.785 0.580 8.365 0.580 8.365 0.625 8.075 0.625 8.075 0.395 8.365 0.395 ;
  END
END ep12_dfbbp_1
END LIBRARY
