# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_dfbbp_1
  CLASS CORE ;
  FOREIGN ep12_dfbbp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.880 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitep12 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.445 2.565 1.615 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.208500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.725 1.615 ;
    END
  END CLK
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.444000 ;
    PORT
      LAYER li1 ;
        POLYGON 9.515 2.975 9.345 2.975 9.345 2.465 9.955 2.465 9.955 2.295 9.875 2.295 9.875 2.125 10.205 2.125 10.205 2.295 10.125 2.295 10.125 2.465 10.435 2.465 10.435 2.635 9.515 2.635 ;
    END
  END SET_B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.462000 ;
    PORT
      LAYER li1 ;
        POLYGON 10.625 1.785 10.625 2.125 10.705 2.125 10.705 2.295 10.375 2.295 10.375 2.125 10.455 2.125 10.455 1.955 9.805 1.955 9.805 1.615 9.375 1.615 9.375 1.445 9.455 1.445 9.455 1.275 9.625 1.275 9.625 1.445 9.805 1.445 9.805 1.275 9.625 1.275 9.455 1.275 9.345 1.275 9.345 1.105 9.975 1.105 9.975 1.785 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.775500 ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.345 11.355 3.735 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.775500 ;
    PORT
      LAYER li1 ;
        POLYGON 12.615 0.345 12.615 0.425 12.735 0.425 12.735 0.595 12.615 0.595 12.615 3.735 12.445 3.735 12.445 0.345 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 12.880 4.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.880 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.405 13.070 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 6.355 1.115 6.525 1.285 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 11.985 3.995 12.880 3.995 12.880 4.165 0.000 4.165 0.000 3.995 0.265 3.995 0.265 3.405 0.435 3.405 0.435 3.995 2.075 3.995 2.075 3.405 2.245 3.405 2.245 3.995 5.085 3.995 5.085 3.405 5.255 3.405 5.255 3.995 6.085 3.995 6.085 3.405 6.255 3.405 6.255 3.995 9.205 3.995 9.205 3.405 9.375 3.405 9.375 3.995 10.205 3.995 10.205 3.405 10.375 3.405 10.375 3.995 11.815 3.995 11.815 3.065 11.985 3.065 ;
        RECT 2.735 0.345 2.905 3.735 ;
        POLYGON 5.375 0.595 5.255 0.595 5.255 1.275 5.005 1.275 5.005 2.125 5.085 2.125 5.085 2.295 5.005 2.295 5.005 2.465 5.505 2.465 5.505 2.805 5.755 2.805 5.755 3.735 5.585 3.735 5.585 2.975 5.335 2.975 5.335 2.635 4.835 2.635 4.835 2.295 4.755 2.295 4.755 2.125 4.835 2.125 4.835 1.105 5.085 1.105 5.085 0.425 5.375 0.425 ;
        POLYGON 4.585 0.765 4.915 0.765 4.915 0.935 4.585 0.935 4.585 3.485 4.915 3.485 4.915 3.655 4.585 3.655 4.585 3.735 4.415 3.735 4.415 0.345 4.585 0.345 ;
        RECT 1.415 0.345 1.585 3.735 ;
        RECT 3.575 0.345 3.745 3.735 ;
        POLYGON 6.975 3.735 6.805 3.735 6.805 3.655 6.545 3.655 6.545 3.485 6.805 3.485 6.805 3.065 6.975 3.065 ;
        RECT 7.695 0.345 7.865 3.735 ;
        RECT 8.535 0.345 8.705 3.735 ;
        RECT 0.895 0.345 1.065 3.735 ;
        RECT 10.665 3.145 10.835 3.735 ;
        POLYGON 10.895 2.975 9.875 2.975 9.875 3.735 9.705 3.735 9.705 2.805 10.725 2.805 10.725 2.465 10.895 2.465 ;
        RECT 8.115 2.465 8.285 3.655 ;
        POLYGON 7.525 2.295 7.445 2.295 7.445 3.315 7.275 3.315 7.275 2.295 7.195 2.295 7.195 2.125 7.525 2.125 ;
        POLYGON 6.085 2.295 6.005 2.295 6.005 2.465 6.505 2.465 6.505 2.975 6.335 2.975 6.335 2.635 5.835 2.635 5.835 2.295 5.755 2.295 5.755 2.125 6.085 2.125 ;
        POLYGON 2.085 2.295 2.005 2.295 2.005 2.975 1.835 2.975 1.835 2.295 1.755 2.295 1.755 2.125 2.085 2.125 ;
        POLYGON 4.245 2.295 4.165 2.295 4.165 2.975 3.995 2.975 3.995 2.295 3.915 2.295 3.915 2.125 4.245 2.125 ;
        POLYGON 12.195 1.445 12.275 1.445 12.275 2.635 11.645 2.635 11.645 2.465 12.105 2.465 12.105 1.615 11.945 1.615 11.945 1.445 12.025 1.445 12.025 1.105 12.195 1.105 ;
        POLYGON 3.405 2.295 3.325 2.295 3.325 2.635 3.155 2.635 3.155 2.295 3.075 2.295 3.075 2.125 3.405 2.125 ;
        POLYGON 9.205 2.295 9.055 2.295 9.055 2.635 8.885 2.635 8.885 2.295 8.875 2.295 8.875 2.125 9.205 2.125 ;
        POLYGON 5.835 1.445 6.005 1.445 6.005 1.785 6.505 1.785 6.505 2.125 6.585 2.125 6.585 2.295 6.255 2.295 6.255 2.125 6.335 2.125 6.335 1.955 5.835 1.955 5.835 1.615 5.255 1.615 5.255 1.445 5.665 1.445 5.665 1.105 5.835 1.105 ;
        POLYGON 8.285 2.125 8.365 2.125 8.365 2.295 8.035 2.295 8.035 2.125 8.115 2.125 8.115 1.785 8.285 1.785 ;
        RECT 9.375 2.125 9.705 2.295 ;
        POLYGON 11.775 2.125 11.855 2.125 11.855 2.295 11.525 2.295 11.525 2.125 11.605 2.125 11.605 1.445 11.775 1.445 ;
        RECT 5.255 2.125 5.585 2.295 ;
        POLYGON 6.975 2.295 6.805 2.295 6.805 1.615 6.255 1.615 6.255 1.445 6.975 1.445 ;
        POLYGON 4.165 1.445 4.245 1.445 4.245 1.615 4.165 1.615 4.165 1.955 3.995 1.955 3.995 1.615 3.915 1.615 3.915 1.445 3.995 1.445 3.995 0.765 4.165 0.765 ;
        POLYGON 7.525 1.615 7.445 1.615 7.445 1.955 7.275 1.955 7.275 1.615 7.195 1.615 7.195 1.445 7.525 1.445 ;
        POLYGON 10.435 1.445 10.705 1.445 10.705 1.615 10.265 1.615 10.265 0.425 10.435 0.425 ;
        POLYGON 3.325 1.445 3.405 1.445 3.405 1.615 3.075 1.615 3.075 1.445 3.155 1.445 3.155 0.425 3.325 0.425 ;
        POLYGON 8.285 1.445 8.365 1.445 8.365 1.615 8.035 1.615 8.035 1.445 8.115 1.445 8.115 0.765 8.285 0.765 ;
        RECT 8.885 0.765 9.055 1.615 ;
        POLYGON 7.235 1.275 6.125 1.275 6.125 0.935 6.085 0.935 6.085 0.765 6.295 0.765 6.295 1.105 7.065 1.105 7.065 0.345 7.235 0.345 ;
        POLYGON 10.835 0.765 10.895 0.765 10.895 1.275 10.725 1.275 10.725 1.015 10.665 1.015 10.665 0.345 10.835 0.345 ;
        POLYGON 12.880 0.085 11.985 0.085 11.985 0.675 11.815 0.675 11.815 0.085 9.875 0.085 9.875 0.675 9.705 0.675 9.705 0.085 5.755 0.085 5.755 0.675 5.585 0.675 5.585 0.085 2.245 0.085 2.245 0.675 2.075 0.675 2.075 0.085 0.435 0.085 0.435 0.675 0.265 0.675 0.265 0.085 0.000 0.085 0.000 -0.085 12.880 -0.085 ;
        RECT 6.545 0.345 6.715 0.675 ;
      LAYER met1 ;
        POLYGON 8.345 3.500 9.645 3.500 9.645 3.455 9.935 3.455 9.935 3.685 9.645 3.685 9.645 3.640 8.345 3.640 8.345 3.685 8.055 3.685 8.055 3.455 8.345 3.455 ;
        POLYGON 4.975 3.500 6.485 3.500 6.485 3.455 6.775 3.455 6.775 3.685 6.485 3.685 6.485 3.640 4.975 3.640 4.975 3.685 4.685 3.685 4.685 3.455 4.975 3.455 ;
        POLYGON 1.125 3.160 7.215 3.160 7.215 3.115 7.505 3.115 7.505 3.345 7.215 3.345 7.215 3.300 1.125 3.300 1.125 3.345 0.835 3.345 0.835 3.115 1.125 3.115 ;
        POLYGON 8.765 3.160 10.605 3.160 10.605 3.115 10.895 3.115 10.895 3.345 10.605 3.345 10.605 3.300 8.765 3.300 8.765 3.345 8.475 3.345 8.475 3.115 8.765 3.115 ;
        POLYGON 6.565 2.820 9.285 2.820 9.285 2.775 9.575 2.775 9.575 3.005 9.285 3.005 9.285 2.960 6.565 2.960 6.565 3.005 6.275 3.005 6.275 2.775 6.565 2.775 ;
        POLYGON 2.065 2.820 3.935 2.820 3.935 2.775 4.225 2.775 4.225 3.005 3.935 3.005 3.935 2.960 2.065 2.960 2.065 3.005 1.775 3.005 1.775 2.775 2.065 2.775 ;
        POLYGON 1.645 2.480 3.095 2.480 3.095 2.435 3.385 2.435 3.385 2.665 3.095 2.665 3.095 2.620 1.645 2.620 1.645 2.665 1.355 2.665 1.355 2.435 1.645 2.435 ;
        POLYGON 10.955 2.480 11.585 2.480 11.585 2.435 11.875 2.435 11.875 2.665 11.585 2.665 11.585 2.620 10.955 2.620 10.955 2.665 10.665 2.665 10.665 2.435 10.955 2.435 ;
        POLYGON 8.345 2.480 8.825 2.480 8.825 2.435 9.115 2.435 9.115 2.665 8.825 2.665 8.825 2.620 8.345 2.620 8.345 2.665 8.055 2.665 8.055 2.435 8.345 2.435 ;
        POLYGON 1.125 2.140 1.775 2.140 1.775 2.095 2.065 2.095 2.065 2.325 1.775 2.325 1.775 2.280 1.125 2.280 1.125 2.325 0.835 2.325 0.835 2.095 1.125 2.095 ;
        POLYGON 7.925 2.140 9.395 2.140 9.395 2.095 9.685 2.095 9.685 2.325 9.395 2.325 9.395 2.280 7.925 2.280 7.925 2.325 7.635 2.325 7.635 2.095 7.925 2.095 ;
        POLYGON 3.805 2.140 5.275 2.140 5.275 2.095 5.565 2.095 5.565 2.140 6.745 2.140 6.745 2.095 7.035 2.095 7.035 2.325 6.745 2.325 6.745 2.280 5.565 2.280 5.565 2.325 5.275 2.325 5.275 2.280 3.805 2.280 3.805 2.325 3.515 2.325 3.515 2.095 3.805 2.095 ;
        POLYGON 4.225 1.800 7.215 1.800 7.215 1.755 7.505 1.755 7.505 1.800 8.055 1.800 8.055 1.755 8.345 1.755 8.345 1.985 8.055 1.985 8.055 1.940 7.505 1.940 7.505 1.985 7.215 1.985 7.215 1.940 4.225 1.940 4.225 1.985 3.935 1.985 3.935 1.755 4.225 1.755 ;
        POLYGON 10.495 1.460 11.545 1.460 11.545 1.415 11.835 1.415 11.835 1.645 11.545 1.645 11.545 1.600 10.495 1.600 10.495 1.645 10.205 1.645 10.205 1.415 10.495 1.415 ;
        POLYGON 3.385 1.460 8.825 1.460 8.825 1.415 9.115 1.415 9.115 1.645 8.825 1.645 8.825 1.600 3.385 1.600 3.385 1.645 3.095 1.645 3.095 1.415 3.385 1.415 ;
        POLYGON 5.895 1.120 9.285 1.120 9.285 1.075 9.575 1.075 9.575 1.305 9.285 1.305 9.285 1.260 5.895 1.260 5.895 1.305 5.605 1.305 5.605 1.075 5.895 1.075 ;
        POLYGON 10.955 1.120 11.965 1.120 11.965 1.075 12.255 1.075 12.255 1.305 11.965 1.305 11.965 1.260 10.955 1.260 10.955 1.305 10.665 1.305 10.665 1.075 10.955 1.075 ;
        POLYGON 4.975 0.780 6.025 0.780 6.025 0.735 6.315 0.735 6.315 0.965 6.025 0.965 6.025 0.920 4.975 0.920 4.975 0.965 4.685 0.965 4.685 0.735 4.975 0.735 ;
        POLYGON 1.645 0.780 3.935 0.780 3.935 0.735 4.225 0.735 4.225 0.965 3.935 0.965 3.935 0.920 1.645 0.920 1.645 0.965 1.355 0.965 1.355 0.735 1.645 0.735 ;
        POLYGON 8.345 0.780 8.825 0.780 8.825 0.735 9.115 0.735 9.115 0.965 8.825 0.965 8.825 0.920 8.345 0.920 8.345 0.965 8.055 0.965 8.055 0.735 8.345 0.735 ;
        POLYGON 1.125 0.440 3.095 0.440 3.095 0.395 3.385 0.395 3.385 0.625 3.095 0.625 3.095 0.580 1.125 0.580 1.125 0.625 0.835 0.625 0.835 0.395 1.125 0.395 ;
        POLYGON 5.435 0.440 6.485 0.440 6.485 0.395 6.775 0.395 6.775 0.625 6.485 0.625 6.485 0.580 5.435 0.580 5.435 0.625 5.145 0.625 5.145 0.395 5.435 0.395 ;
        POLYGON 7.925 0.440 10.205 0.440 10.205 0.395 10.495 0.395 10.495 0.625 10.205 0.625 10.205 0.580 7.925 0.580 7.925 0.625 7.635 0.625 7.635 0.395 7.925 0.395 ;
  END
END ep12_dfbbp_1
END LIBRARY
