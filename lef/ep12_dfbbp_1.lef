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
        POLYGON 4.915 1.105 4.915 2.975 4.635 2.975 4.635 3.735 4.465 3.735 4.465 2.805 4.745 2.805 4.745 1.275 4.465 1.275 4.465 0.345 4.635 0.345 4.635 1.105 ;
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
        POLYGON 2.075 1.615 2.075 1.445 2.445 1.445 2.445 1.275 1.065 1.275 1.065 1.105 2.445 1.105 2.445 0.765 2.745 0.765 2.745 0.935 2.615 0.935 2.615 1.615 ;
    END
  END SET_B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        POLYGON 9.885 2.125 9.885 2.295 9.345 2.295 9.345 2.125 9.635 2.125 9.635 1.955 8.635 1.955 8.635 1.615 8.555 1.615 8.555 1.445 8.635 1.445 8.635 1.105 8.805 1.105 8.805 1.445 8.885 1.445 8.885 1.615 8.805 1.615 8.805 1.785 9.805 1.785 9.805 2.125 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER li1 ;
        POLYGON 10.435 0.675 10.435 1.105 11.165 1.105 11.165 1.955 10.995 1.955 10.995 1.275 10.265 1.275 10.265 0.425 10.365 0.425 10.365 0.345 10.535 0.345 10.535 0.675 ;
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
        RECT 3.835 0.345 4.005 3.735 ;
        POLYGON 3.165 3.735 2.995 3.735 2.995 3.655 2.905 3.655 2.905 3.485 2.995 3.485 2.995 0.345 3.165 0.345 ;
        RECT 4.985 3.405 5.155 3.735 ;
        RECT 0.375 0.345 0.545 3.735 ;
        POLYGON 2.745 1.955 2.325 1.955 2.325 2.635 1.595 2.635 1.595 3.735 1.425 3.735 1.425 2.465 2.155 2.465 2.155 1.785 2.745 1.785 ;
        POLYGON 6.205 3.735 6.035 3.735 6.035 2.975 5.195 2.975 5.195 2.805 6.035 2.805 6.035 0.345 6.205 0.345 ;
        RECT 6.875 0.345 7.045 3.735 ;
        RECT 7.715 0.345 7.885 3.735 ;
        POLYGON 2.115 3.485 2.155 3.485 2.155 3.655 2.115 3.655 2.115 3.735 1.945 3.735 1.945 3.405 2.115 3.405 ;
        POLYGON 8.595 0.595 8.305 0.595 8.305 1.445 8.385 1.445 8.385 1.615 8.305 1.615 8.305 2.465 9.975 2.465 9.975 2.635 8.805 2.635 8.805 2.805 9.055 2.805 9.055 3.735 8.885 3.735 8.885 2.975 8.635 2.975 8.635 2.635 8.135 2.635 8.135 1.615 8.055 1.615 8.055 1.445 8.135 1.445 8.135 0.425 8.595 0.425 ;
        POLYGON 10.435 3.065 10.535 3.065 10.535 3.735 10.365 3.735 10.365 3.315 10.265 3.315 10.265 1.785 10.435 1.785 ;
        RECT 9.845 3.145 10.015 3.735 ;
        POLYGON 3.665 2.295 3.585 2.295 3.585 3.315 3.415 3.315 3.415 2.295 3.335 2.295 3.335 2.125 3.665 2.125 ;
        POLYGON 6.625 2.125 6.705 2.125 6.705 2.295 6.625 2.295 6.625 3.315 6.455 3.315 6.455 2.295 6.375 2.295 6.375 2.125 6.455 2.125 6.455 1.785 6.625 1.785 ;
        POLYGON 2.825 2.295 2.745 2.295 2.745 2.975 2.575 2.975 2.575 2.295 2.495 2.295 2.495 2.125 2.825 2.125 ;
        POLYGON 11.245 2.295 11.165 2.295 11.165 2.635 10.785 2.635 10.785 2.465 10.995 2.465 10.995 2.295 10.915 2.295 10.915 2.125 11.245 2.125 ;
        POLYGON 4.505 2.295 4.425 2.295 4.425 2.635 4.255 2.635 4.255 2.295 4.175 2.295 4.175 2.125 4.505 2.125 ;
        POLYGON 7.545 2.295 7.465 2.295 7.465 2.635 7.295 2.635 7.295 2.295 7.215 2.295 7.215 2.125 7.545 2.125 ;
        RECT 8.555 2.125 8.885 2.295 ;
        RECT 5.195 2.125 5.865 2.295 ;
        POLYGON 1.695 2.295 1.135 2.295 1.135 2.125 1.525 2.125 1.525 1.445 1.695 1.445 ;
        POLYGON 3.585 1.445 3.665 1.445 3.665 1.615 3.535 1.615 3.535 1.955 3.365 1.955 3.365 1.615 3.335 1.615 3.335 1.445 3.415 1.445 3.415 0.425 3.585 0.425 ;
        POLYGON 7.545 1.615 7.465 1.615 7.465 1.955 7.295 1.955 7.295 1.615 7.215 1.615 7.215 1.445 7.545 1.445 ;
        RECT 4.175 1.445 4.505 1.615 ;
        POLYGON 5.575 1.615 5.115 1.615 5.115 1.445 5.405 1.445 5.405 1.105 5.575 1.105 ;
        RECT 9.555 1.445 10.825 1.615 ;
        POLYGON 9.515 1.275 9.305 1.275 9.305 1.445 9.385 1.445 9.385 1.615 9.055 1.615 9.055 1.445 9.135 1.445 9.135 1.105 9.345 1.105 9.345 0.765 9.515 0.765 ;
        POLYGON 6.625 1.445 6.705 1.445 6.705 1.615 6.375 1.615 6.375 1.445 6.455 1.445 6.455 0.425 6.625 0.425 ;
        POLYGON 11.960 0.085 10.955 0.085 10.955 0.675 10.785 0.675 10.785 0.085 9.055 0.085 9.055 0.675 8.885 0.675 8.885 0.085 5.155 0.085 5.155 0.675 4.985 0.675 4.985 0.085 2.115 0.085 2.115 0.675 1.945 0.675 1.945 0.085 1.175 0.085 1.175 0.675 1.005 0.675 1.005 0.085 0.000 0.085 0.000 -0.085 11.960 -0.085 ;
        RECT 1.425 0.345 1.595 0.675 ;
        RECT 9.845 0.345 10.015 0.675 ;
      LAYER met1 ;
        POLYGON 2.215 3.500 2.845 3.500 2.845 3.455 3.135 3.455 3.135 3.685 2.845 3.685 2.845 3.640 2.215 3.640 2.215 3.685 1.925 3.685 1.925 3.455 2.215 3.455 ;
        POLYGON 5.215 3.500 5.975 3.500 5.975 3.455 6.265 3.455 6.265 3.685 5.975 3.685 5.975 3.640 5.215 3.640 5.215 3.685 4.925 3.685 4.925 3.455 5.215 3.455 ;
        POLYGON 7.945 3.160 9.785 3.160 9.785 3.115 10.075 3.115 10.075 3.345 9.785 3.345 9.785 3.300 7.945 3.300 7.945 3.345 7.655 3.345 7.655 3.115 7.945 3.115 ;
        POLYGON 0.605 3.160 3.355 3.160 3.355 3.115 3.645 3.115 3.645 3.160 6.395 3.160 6.395 3.115 6.685 3.115 6.685 3.345 6.395 3.345 6.395 3.300 3.645 3.300 3.645 3.345 3.355 3.345 3.355 3.300 0.605 3.300 0.605 3.345 0.315 3.345 0.315 3.115 0.605 3.115 ;
        POLYGON 2.805 2.820 5.135 2.820 5.135 2.775 5.425 2.775 5.425 3.005 5.135 3.005 5.135 2.960 2.805 2.960 2.805 3.005 2.515 3.005 2.515 2.775 2.805 2.775 ;
        POLYGON 10.035 2.480 10.725 2.480 10.725 2.435 11.015 2.435 11.015 2.665 10.725 2.665 10.725 2.620 10.035 2.620 10.035 2.665 9.745 2.665 9.745 2.435 10.035 2.435 ;
        POLYGON 2.385 2.480 4.195 2.480 4.195 2.435 4.485 2.435 4.485 2.480 7.235 2.480 7.235 2.435 7.525 2.435 7.525 2.665 7.235 2.665 7.235 2.620 4.485 2.620 4.485 2.665 4.195 2.665 4.195 2.620 2.385 2.620 2.385 2.665 2.095 2.665 2.095 2.435 2.385 2.435 ;
        POLYGON 0.605 2.140 1.155 2.140 1.155 2.095 1.445 2.095 1.445 2.325 1.155 2.325 1.155 2.280 0.605 2.280 0.605 2.325 0.315 2.325 0.315 2.095 0.605 2.095 ;
        POLYGON 7.105 2.140 8.575 2.140 8.575 2.095 8.865 2.095 8.865 2.325 8.575 2.325 8.575 2.280 7.105 2.280 7.105 2.325 6.815 2.325 6.815 2.095 7.105 2.095 ;
        POLYGON 4.065 2.140 5.135 2.140 5.135 2.095 5.425 2.095 5.425 2.325 5.135 2.325 5.135 2.280 4.065 2.280 4.065 2.325 3.775 2.325 3.775 2.095 4.065 2.095 ;
        POLYGON 2.805 1.800 3.305 1.800 3.305 1.755 3.595 1.755 3.595 1.985 3.305 1.985 3.305 1.940 2.805 1.940 2.805 1.985 2.515 1.985 2.515 1.755 2.805 1.755 ;
        POLYGON 6.685 1.800 7.235 1.800 7.235 1.755 7.525 1.755 7.525 1.985 7.235 1.985 7.235 1.940 6.685 1.940 6.685 1.985 6.395 1.985 6.395 1.755 6.685 1.755 ;
        POLYGON 10.495 1.800 10.935 1.800 10.935 1.755 11.225 1.755 11.225 1.985 10.935 1.985 10.935 1.940 10.495 1.940 10.495 1.985 10.205 1.985 10.205 1.755 10.495 1.755 ;
        POLYGON 1.755 1.460 4.195 1.460 4.195 1.415 4.485 1.415 4.485 1.645 4.195 1.645 4.195 1.600 1.755 1.600 1.755 1.645 1.465 1.645 1.465 1.415 1.755 1.415 ;
        POLYGON 7.105 1.460 9.575 1.460 9.575 1.415 9.865 1.415 9.865 1.645 9.575 1.645 9.575 1.600 7.105 1.600 7.105 1.645 6.815 1.645 6.815 1.415 7.105 1.415 ;
        POLYGON 5.635 1.120 8.575 1.120 8.575 1.075 8.865 1.075 8.865 1.305 8.575 1.305 8.575 1.260 5.635 1.260 5.635 1.305 5.345 1.305 5.345 1.075 5.635 1.075 ;
        POLYGON 2.805 0.780 9.285 0.780 9.285 0.735 9.575 0.735 9.575 0.965 9.285 0.965 9.285 0.920 2.805 0.920 2.805 0.965 2.515 0.965 2.515 0.735 2.805 0.735 ;
        POLYGON 1.655 0.440 3.355 0.440 3.355 0.395 3.645 0.395 3.645 0.440 6.395 0.440 6.395 0.395 6.685 0.395 6.685 0.625 6.395 0.625 6.395 0.580 3.645 0.580 3.645 0.625 3.355 0.625 3.355 0.580 1.655 0.580 1.655 0.625 1.365 0.625 1.365 0.395 1.655 0.395 ;
        POLYGON 8.655 0.440 9.785 0.440 9.785 0.395 10.075 0.395 10.075 0.625 9.785 0.625 9.785 0.580 8.655 0.580 8.655 0.625 8.365 0.625 8.365 0.395 8.655 0.395 ;
  END
END ep12_dfbbp_1
END LIBRARY
