# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_sdfbbp_1
  CLASS CORE ;
  FOREIGN ep12_sdfbbp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.640 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitep12 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        POLYGON 3.615 1.445 3.695 1.445 3.695 1.105 3.995 1.105 3.995 1.275 3.865 1.275 3.865 1.445 3.945 1.445 3.945 1.615 3.615 1.615 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.445 2.605 1.615 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        POLYGON 2.525 1.955 2.525 2.295 2.355 2.295 2.355 1.785 2.905 1.785 2.905 1.615 2.775 1.615 2.775 1.445 2.905 1.445 2.905 1.105 3.075 1.105 3.075 1.445 3.105 1.445 3.105 1.615 3.075 1.615 3.075 1.955 ;
    END
  END SCE
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.208500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.765 1.615 ;
    END
  END CLK
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.444000 ;
    PORT
      LAYER li1 ;
        POLYGON 6.955 2.635 6.955 2.295 6.395 2.295 6.395 2.125 7.125 2.125 7.125 2.635 ;
      LAYER met1 ;
        POLYGON 7.185 2.480 12.505 2.480 12.505 2.435 12.795 2.435 12.795 2.665 12.505 2.665 12.505 2.620 7.185 2.620 7.185 2.665 6.895 2.665 6.895 2.435 7.185 2.435 ;
    END
  END SET_B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.462000 ;
    PORT
      LAYER li1 ;
        POLYGON 13.345 1.785 13.345 2.125 13.425 2.125 13.425 2.295 13.095 2.295 13.095 2.125 13.175 2.125 13.175 1.955 12.675 1.955 12.675 1.615 12.095 1.615 12.095 1.445 12.845 1.445 12.845 1.785 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.775500 ;
    PORT
      LAYER li1 ;
        POLYGON 14.075 0.345 14.075 0.425 14.115 0.425 14.115 0.595 14.075 0.595 14.075 3.735 13.905 3.735 13.905 0.345 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.775500 ;
    PORT
      LAYER li1 ;
        POLYGON 15.335 0.345 15.335 0.425 15.495 0.425 15.495 0.595 15.335 0.595 15.335 3.735 15.165 3.735 15.165 0.345 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 15.640 4.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 15.640 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.405 15.830 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 7.735 1.115 7.905 1.285 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 14.705 3.995 15.640 3.995 15.640 4.165 0.000 4.165 0.000 3.995 0.305 3.995 0.305 3.405 0.475 3.405 0.475 3.995 2.115 3.995 2.115 3.405 2.285 3.405 2.285 3.995 4.445 3.995 4.445 3.405 4.615 3.405 4.615 3.995 5.585 3.995 5.585 3.405 5.755 3.405 5.755 3.995 6.715 3.995 6.715 3.405 6.885 3.405 6.885 3.995 11.925 3.995 11.925 3.405 12.095 3.405 12.095 3.995 12.925 3.995 12.925 3.405 13.095 3.405 13.095 3.995 14.535 3.995 14.535 3.065 14.705 3.065 ;
        RECT 10.415 0.345 10.585 3.735 ;
        POLYGON 7.545 3.735 7.375 3.735 7.375 3.315 7.045 3.315 7.045 2.975 6.475 2.975 6.475 2.465 6.645 2.465 6.645 2.805 7.375 2.805 7.375 0.345 7.545 0.345 ;
        RECT 11.255 0.345 11.425 3.735 ;
        POLYGON 11.925 2.295 11.845 2.295 11.845 2.805 13.025 2.805 13.025 2.465 13.655 2.465 13.655 2.635 13.195 2.635 13.195 2.975 12.595 2.975 12.595 3.735 12.425 3.735 12.425 2.975 11.675 2.975 11.675 2.295 11.595 2.295 11.595 2.125 11.925 2.125 ;
        RECT 13.385 3.405 13.555 3.735 ;
        RECT 0.935 0.345 1.105 3.735 ;
        RECT 9.575 0.345 9.745 3.735 ;
        RECT 8.735 0.345 8.905 3.735 ;
        RECT 7.895 0.345 8.065 3.735 ;
        POLYGON 6.015 0.765 6.435 0.765 6.435 1.105 6.645 1.105 6.645 1.955 6.225 1.955 6.225 2.465 6.295 2.465 6.295 3.405 6.435 3.405 6.435 3.735 6.265 3.735 6.265 3.655 6.125 3.655 6.125 2.635 5.325 2.635 5.325 2.295 5.035 2.295 5.035 2.125 5.495 2.125 5.495 2.465 6.055 2.465 6.055 1.785 6.475 1.785 6.475 1.275 6.265 1.275 6.265 0.935 5.845 0.935 5.845 0.345 6.015 0.345 ;
        POLYGON 5.495 1.015 5.285 1.015 5.285 1.785 5.835 1.785 5.835 2.295 5.665 2.295 5.665 1.955 4.865 1.955 4.865 2.725 5.075 2.725 5.075 3.735 4.905 3.735 4.905 2.975 4.695 2.975 4.695 1.785 5.115 1.785 5.115 0.765 5.325 0.765 5.325 0.345 5.495 0.345 ;
        POLYGON 3.445 2.805 4.455 2.805 4.455 2.975 3.445 2.975 3.445 3.735 3.275 3.735 3.275 0.345 3.445 0.345 ;
        POLYGON 1.625 3.145 1.695 3.145 1.695 3.315 1.625 3.315 1.625 3.735 1.455 3.735 1.455 0.345 1.625 0.345 ;
        POLYGON 2.125 2.295 2.045 2.295 2.045 2.805 3.075 2.805 3.075 3.655 2.905 3.655 2.905 2.975 1.875 2.975 1.875 2.295 1.795 2.295 1.795 2.125 2.125 2.125 ;
        POLYGON 9.325 2.125 9.405 2.125 9.405 2.295 9.325 2.295 9.325 3.655 9.155 3.655 9.155 2.295 9.075 2.295 9.075 2.125 9.155 2.125 9.155 1.785 9.325 1.785 ;
        POLYGON 10.245 2.295 10.165 2.295 10.165 3.655 9.995 3.655 9.995 2.295 9.915 2.295 9.915 2.125 10.245 2.125 ;
        POLYGON 11.005 2.125 11.085 2.125 11.085 2.295 11.005 2.295 11.005 3.315 10.835 3.315 10.835 2.295 10.755 2.295 10.755 2.125 10.835 2.125 10.835 1.785 11.005 1.785 ;
        POLYGON 8.565 2.295 8.485 2.295 8.485 3.315 8.315 3.315 8.315 2.295 8.235 2.295 8.235 2.125 8.565 2.125 ;
        POLYGON 12.925 2.295 12.845 2.295 12.845 2.635 12.565 2.635 12.565 2.465 12.675 2.465 12.675 2.295 12.595 2.295 12.595 2.125 12.925 2.125 ;
        POLYGON 14.915 1.445 14.995 1.445 14.995 1.615 14.915 1.615 14.915 2.635 14.745 2.635 14.745 1.615 14.665 1.615 14.665 1.445 14.745 1.445 14.745 1.105 14.915 1.105 ;
        POLYGON 3.105 2.295 3.075 2.295 3.075 2.635 2.905 2.635 2.905 2.295 2.775 2.295 2.775 2.125 3.105 2.125 ;
        POLYGON 4.445 1.615 4.365 1.615 4.365 1.955 3.865 1.955 3.865 2.635 3.695 2.635 3.695 1.785 4.195 1.785 4.195 1.615 4.115 1.615 4.115 1.445 4.445 1.445 ;
        RECT 4.115 2.125 4.445 2.295 ;
        RECT 12.095 2.125 12.425 2.295 ;
        POLYGON 14.495 2.125 14.575 2.125 14.575 2.295 14.245 2.295 14.245 2.125 14.325 2.125 14.325 1.445 14.495 1.445 ;
        POLYGON 10.165 1.445 10.245 1.445 10.245 1.615 10.165 1.615 10.165 1.955 9.995 1.955 9.995 1.615 9.915 1.615 9.915 1.445 9.995 1.445 9.995 0.425 10.165 0.425 ;
        POLYGON 8.485 1.445 8.565 1.445 8.565 1.615 8.485 1.615 8.485 1.955 8.315 1.955 8.315 1.615 8.235 1.615 8.235 1.445 8.315 1.445 8.315 0.765 8.485 0.765 ;
        POLYGON 7.205 1.615 7.125 1.615 7.125 1.955 6.955 1.955 6.955 1.615 6.875 1.615 6.875 1.445 7.205 1.445 ;
        POLYGON 11.005 1.445 11.085 1.445 11.085 1.615 10.755 1.615 10.755 1.445 10.835 1.445 10.835 0.765 11.005 0.765 ;
        RECT 4.615 1.445 4.945 1.615 ;
        RECT 13.025 1.445 13.425 1.615 ;
        POLYGON 6.015 1.445 6.305 1.445 6.305 1.615 5.845 1.615 5.845 1.105 6.015 1.105 ;
        POLYGON 9.325 1.445 9.405 1.445 9.405 1.615 9.075 1.615 9.075 1.445 9.155 1.445 9.155 0.425 9.325 0.425 ;
        POLYGON 13.555 0.765 13.655 0.765 13.655 1.275 13.485 1.275 13.485 1.015 13.385 1.015 13.385 0.345 13.555 0.345 ;
        POLYGON 15.640 0.085 14.705 0.085 14.705 0.675 14.535 0.675 14.535 0.085 12.595 0.085 12.595 0.675 12.425 0.675 12.425 0.085 6.885 0.085 6.885 0.675 6.715 0.675 6.715 0.085 4.615 0.085 4.615 0.675 4.445 0.675 4.445 0.085 2.285 0.085 2.285 0.675 2.115 0.675 2.115 0.085 0.475 0.085 0.475 0.675 0.305 0.675 0.305 0.085 0.000 0.085 0.000 -0.085 15.640 -0.085 ;
      LAYER met1 ;
        POLYGON 11.485 3.500 13.325 3.500 13.325 3.455 13.615 3.455 13.615 3.685 13.325 3.685 13.325 3.640 11.485 3.640 11.485 3.685 11.195 3.685 11.195 3.455 11.485 3.455 ;
        POLYGON 3.135 3.500 9.095 3.500 9.095 3.455 9.385 3.455 9.385 3.500 9.935 3.500 9.935 3.455 10.225 3.455 10.225 3.685 9.935 3.685 9.935 3.640 9.385 3.640 9.385 3.685 9.095 3.685 9.095 3.640 3.135 3.640 3.135 3.685 2.845 3.685 2.845 3.455 3.135 3.455 ;
        POLYGON 1.755 3.160 8.255 3.160 8.255 3.115 8.545 3.115 8.545 3.160 10.775 3.160 10.775 3.115 11.065 3.115 11.065 3.345 10.775 3.345 10.775 3.300 8.545 3.300 8.545 3.345 8.255 3.345 8.255 3.300 1.755 3.300 1.755 3.345 1.465 3.345 1.465 3.115 1.755 3.115 ;
        POLYGON 4.515 2.820 7.835 2.820 7.835 2.775 8.125 2.775 8.125 3.005 7.835 3.005 7.835 2.960 4.515 2.960 4.515 3.005 4.225 3.005 4.225 2.775 4.515 2.775 ;
        POLYGON 1.165 2.480 1.815 2.480 1.815 2.435 2.105 2.435 2.105 2.665 1.815 2.665 1.815 2.620 1.165 2.620 1.165 2.665 0.875 2.665 0.875 2.435 1.165 2.435 ;
        POLYGON 3.135 2.480 3.635 2.480 3.635 2.435 3.925 2.435 3.925 2.480 6.415 2.480 6.415 2.435 6.705 2.435 6.705 2.665 6.415 2.665 6.415 2.620 3.925 2.620 3.925 2.665 3.635 2.665 3.635 2.620 3.135 2.620 3.135 2.665 2.845 2.665 2.845 2.435 3.135 2.435 ;
        POLYGON 13.715 2.480 14.685 2.480 14.685 2.435 14.975 2.435 14.975 2.665 14.685 2.665 14.685 2.620 13.715 2.620 13.715 2.665 13.425 2.665 13.425 2.435 13.715 2.435 ;
        POLYGON 5.895 2.140 9.515 2.140 9.515 2.095 9.805 2.095 9.805 2.325 9.515 2.325 9.515 2.280 5.895 2.280 5.895 2.325 5.605 2.325 5.605 2.095 5.895 2.095 ;
        POLYGON 2.585 2.140 4.135 2.140 4.135 2.095 4.425 2.095 4.425 2.325 4.135 2.325 4.135 2.280 2.585 2.280 2.585 2.325 2.295 2.325 2.295 2.095 2.585 2.095 ;
        POLYGON 10.645 2.140 12.045 2.140 12.045 2.095 12.335 2.095 12.335 2.140 14.265 2.140 14.265 2.095 14.555 2.095 14.555 2.325 14.265 2.325 14.265 2.280 12.335 2.280 12.335 2.325 12.045 2.325 12.045 2.280 10.645 2.280 10.645 2.325 10.355 2.325 10.355 2.095 10.645 2.095 ;
        POLYGON 10.225 1.800 10.775 1.800 10.775 1.755 11.065 1.755 11.065 1.985 10.775 1.985 10.775 1.940 10.225 1.940 10.225 1.985 9.935 1.985 9.935 1.755 10.225 1.755 ;
        POLYGON 3.135 1.800 6.895 1.800 6.895 1.755 7.185 1.755 7.185 1.985 6.895 1.985 6.895 1.940 3.135 1.940 3.135 1.985 2.845 1.985 2.845 1.755 3.135 1.755 ;
        POLYGON 8.545 1.800 9.095 1.800 9.095 1.755 9.385 1.755 9.385 1.985 9.095 1.985 9.095 1.940 8.545 1.940 8.545 1.985 8.255 1.985 8.255 1.755 8.545 1.755 ;
        POLYGON 13.255 1.460 14.265 1.460 14.265 1.415 14.555 1.415 14.555 1.645 14.265 1.645 14.265 1.600 13.255 1.600 13.255 1.645 12.965 1.645 12.965 1.415 13.255 1.415 ;
        POLYGON 4.975 1.460 12.045 1.460 12.045 1.415 12.335 1.415 12.335 1.645 12.045 1.645 12.045 1.600 4.975 1.600 4.975 1.645 4.685 1.645 4.685 1.415 4.975 1.415 ;
        POLYGON 13.715 1.120 14.685 1.120 14.685 1.075 14.975 1.075 14.975 1.305 14.685 1.305 14.685 1.260 13.715 1.260 13.715 1.305 13.425 1.305 13.425 1.075 13.715 1.075 ;
        POLYGON 6.075 1.120 8.675 1.120 8.675 1.075 8.965 1.075 8.965 1.305 8.675 1.305 8.675 1.260 6.075 1.260 6.075 1.305 5.785 1.305 5.785 1.075 6.075 1.075 ;
        POLYGON 8.545 0.780 10.775 0.780 10.775 0.735 11.065 0.735 11.065 0.965 10.775 0.965 10.775 0.920 8.545 0.920 8.545 0.965 8.255 0.965 8.255 0.735 8.545 0.735 ;
        POLYGON 9.385 0.440 9.935 0.440 9.935 0.395 10.225 0.395 10.225 0.625 9.935 0.625 9.935 0.580 9.385 0.580 9.385 0.625 9.095 0.625 9.095 0.395 9.385 0.395 ;
  END
END ep12_sdfbbp_1
END LIBRARY
