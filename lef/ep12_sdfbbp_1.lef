# written by epstick.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ep12_sdfbbp_1
  CLASS CORE ;
  FOREIGN ep12_sdfbbp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.100 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitep12 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.394800 ;
    PORT
      LAYER li1 ;
        POLYGON 14.025 0.345 14.025 0.425 14.115 0.425 14.115 0.595 14.025 0.595 14.025 3.735 13.855 3.735 13.855 0.345 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.394800 ;
    PORT
      LAYER li1 ;
        POLYGON 15.325 0.595 15.325 0.425 15.535 0.425 15.535 0.345 15.705 0.345 15.705 3.735 15.535 3.735 15.535 0.595 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        POLYGON 12.435 2.295 12.355 2.295 12.355 2.125 12.565 2.125 12.565 1.785 12.735 1.785 12.735 2.295 12.605 2.295 12.605 2.465 13.085 2.465 13.085 2.635 12.435 2.635 ;
    END
  END SCE
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.445 0.855 1.615 ;
    END
  END CLK
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        POLYGON 10.785 2.295 10.705 2.295 10.705 2.125 11.035 2.125 11.035 2.295 10.955 2.295 10.955 2.465 11.355 2.465 11.355 2.635 10.785 2.635 ;
    END
  END SET_B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        POLYGON 11.455 1.785 11.455 2.125 11.535 2.125 11.535 2.295 11.205 2.295 11.205 2.125 11.285 2.125 11.285 1.955 10.785 1.955 10.785 1.275 10.455 1.275 10.455 1.445 10.535 1.445 10.535 1.615 10.205 1.615 10.205 1.445 10.285 1.445 10.285 1.105 10.955 1.105 10.955 1.785 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.775500 ;
    PORT
      LAYER li1 ;
        POLYGON 13.505 0.345 13.505 1.445 13.655 1.445 13.655 1.615 13.505 1.615 13.505 3.735 13.335 3.735 13.335 0.345 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.775500 ;
    PORT
      LAYER li1 ;
        POLYGON 3.035 0.345 3.035 2.125 3.075 2.125 3.075 2.295 3.035 2.295 3.035 3.735 2.865 3.735 2.865 0.345 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 16.100 4.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 16.100 0.240 ;
    END
  END VSS
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.405 16.290 4.270 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 7.965 1.115 8.135 1.285 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.565 3.995 2.205 3.995 2.205 3.405 2.375 3.405 2.375 3.995 3.805 3.995 3.805 3.405 3.975 3.405 3.975 3.995 7.055 3.995 7.055 3.405 7.225 3.405 7.225 3.995 10.035 3.995 10.035 3.405 10.205 3.405 10.205 3.995 11.035 3.995 11.035 3.405 11.205 3.405 11.205 3.995 12.675 3.995 12.675 3.405 12.845 3.405 12.845 3.995 16.100 3.995 16.100 4.165 0.000 4.165 0.000 3.995 0.395 3.995 0.395 3.405 0.565 3.405 ;
        RECT 14.695 0.345 14.865 3.735 ;
        RECT 11.495 3.145 11.665 3.735 ;
        POLYGON 5.445 1.105 5.865 1.105 5.865 1.275 5.445 1.275 5.445 3.735 5.275 3.735 5.275 0.345 5.445 0.345 ;
        RECT 3.385 3.405 3.555 3.735 ;
        RECT 1.545 0.345 1.715 3.735 ;
        RECT 1.025 0.345 1.195 3.735 ;
        POLYGON 7.855 3.735 7.685 3.735 7.685 2.975 6.805 2.975 6.805 3.735 6.635 3.735 6.635 2.465 6.805 2.465 6.805 2.805 7.685 2.805 7.685 0.345 7.855 0.345 ;
        POLYGON 10.895 2.975 10.705 2.975 10.705 3.735 10.535 3.735 10.535 2.805 10.895 2.805 ;
        RECT 9.365 0.345 9.535 3.735 ;
        RECT 4.435 0.345 4.605 3.735 ;
        POLYGON 6.285 3.485 6.295 3.485 6.295 3.655 6.285 3.655 6.285 3.735 6.115 3.735 6.115 0.345 6.285 0.345 ;
        POLYGON 8.695 1.105 9.115 1.105 9.115 1.275 8.695 1.275 8.695 3.735 8.525 3.735 8.525 0.345 8.695 0.345 ;
        RECT 12.015 0.345 12.185 3.735 ;
        POLYGON 15.365 2.295 15.285 2.295 15.285 3.315 15.115 3.315 15.115 2.295 15.035 2.295 15.035 2.125 15.365 2.125 ;
        POLYGON 5.025 2.125 5.105 2.125 5.105 2.295 5.025 2.295 5.025 3.315 4.855 3.315 4.855 2.295 4.775 2.295 4.775 2.125 4.855 2.125 4.855 1.785 5.025 1.785 ;
        POLYGON 5.945 2.295 5.835 2.295 5.835 2.975 5.665 2.975 5.665 2.295 5.615 2.295 5.615 2.125 5.945 2.125 ;
        POLYGON 9.195 2.295 9.115 2.295 9.115 2.975 8.945 2.975 8.945 2.295 8.865 2.295 8.865 2.125 9.195 2.125 ;
        POLYGON 10.205 0.595 9.955 0.595 9.955 2.125 10.035 2.125 10.035 2.295 9.955 2.295 9.955 2.975 9.785 2.975 9.785 2.295 9.705 2.295 9.705 2.125 9.785 2.125 9.785 0.425 10.205 0.425 ;
        POLYGON 14.445 2.125 14.525 2.125 14.525 2.295 14.445 2.295 14.445 2.635 14.275 2.635 14.275 2.295 14.195 2.295 14.195 2.125 14.275 2.125 14.275 1.785 14.445 1.785 ;
        POLYGON 10.535 2.295 10.435 2.295 10.435 2.635 10.265 2.635 10.265 2.295 10.205 2.295 10.205 2.125 10.535 2.125 ;
        POLYGON 4.265 1.615 4.185 1.615 4.185 2.635 4.015 2.635 4.015 1.615 3.935 1.615 3.935 1.445 4.265 1.445 ;
        RECT 3.515 2.125 3.845 2.295 ;
        RECT 1.885 2.125 2.215 2.295 ;
        POLYGON 6.805 2.125 7.095 2.125 7.095 2.295 6.635 2.295 6.635 1.445 6.805 1.445 ;
        POLYGON 8.275 2.125 8.355 2.125 8.355 2.295 8.025 2.295 8.025 2.125 8.105 2.125 8.105 1.785 8.275 1.785 ;
        POLYGON 15.365 1.615 15.285 1.615 15.285 1.955 15.115 1.955 15.115 1.615 15.035 1.615 15.035 1.445 15.365 1.445 ;
        POLYGON 5.945 1.615 5.835 1.615 5.835 1.955 5.665 1.955 5.665 1.615 5.615 1.615 5.615 1.445 5.945 1.445 ;
        POLYGON 9.195 1.615 9.115 1.615 9.115 1.955 8.945 1.955 8.945 1.615 8.865 1.615 8.865 1.445 9.195 1.445 ;
        RECT 2.365 1.445 2.695 1.615 ;
        POLYGON 14.445 1.445 14.525 1.445 14.525 1.615 14.195 1.615 14.195 1.445 14.275 1.445 14.275 0.765 14.445 0.765 ;
        POLYGON 3.975 1.275 3.555 1.275 3.555 1.615 3.385 1.615 3.385 1.105 3.805 1.105 3.805 0.425 3.975 0.425 ;
        POLYGON 8.275 1.445 8.355 1.445 8.355 1.615 8.025 1.615 8.025 1.445 8.105 1.445 8.105 0.765 8.275 0.765 ;
        POLYGON 11.665 1.615 11.205 1.615 11.205 1.445 11.495 1.445 11.495 1.105 11.665 1.105 ;
        POLYGON 5.025 1.445 5.105 1.445 5.105 1.615 4.775 1.615 4.775 1.445 4.855 1.445 4.855 0.765 5.025 0.765 ;
        POLYGON 13.085 1.445 13.165 1.445 13.165 1.615 12.835 1.615 12.835 1.445 12.915 1.445 12.915 1.275 12.435 1.275 12.435 1.105 13.085 1.105 ;
        POLYGON 7.215 1.445 7.515 1.445 7.515 1.615 7.045 1.615 7.045 1.105 7.215 1.105 ;
        POLYGON 16.100 0.085 12.845 0.085 12.845 0.675 12.675 0.675 12.675 0.085 10.705 0.085 10.705 0.675 10.535 0.675 10.535 0.085 6.805 0.085 6.805 0.675 6.635 0.675 6.635 0.085 3.555 0.085 3.555 0.675 3.385 0.675 3.385 0.085 2.375 0.085 2.375 0.675 2.205 0.675 2.205 0.085 0.565 0.085 0.565 0.675 0.395 0.675 0.395 0.085 0.000 0.085 0.000 -0.085 16.100 -0.085 ;
        POLYGON 11.665 0.675 11.495 0.675 11.495 0.595 11.185 0.595 11.185 0.425 11.495 0.425 11.495 0.345 11.665 0.345 ;
      LAYER met1 ;
        POLYGON 3.615 3.500 4.375 3.500 4.375 3.455 4.665 3.455 4.665 3.685 4.375 3.685 4.375 3.640 3.615 3.640 3.615 3.685 3.325 3.685 3.325 3.455 3.615 3.455 ;
        POLYGON 6.355 3.500 14.635 3.500 14.635 3.455 14.925 3.455 14.925 3.685 14.635 3.685 14.635 3.640 6.355 3.640 6.355 3.685 6.065 3.685 6.065 3.455 6.355 3.455 ;
        POLYGON 9.595 3.160 11.435 3.160 11.435 3.115 11.725 3.115 11.725 3.345 11.435 3.345 11.435 3.300 9.595 3.300 9.595 3.345 9.305 3.345 9.305 3.115 9.595 3.115 ;
        POLYGON 1.255 3.160 4.795 3.160 4.795 3.115 5.085 3.115 5.085 3.345 4.795 3.345 4.795 3.300 1.255 3.300 1.255 3.345 0.965 3.345 0.965 3.115 1.255 3.115 ;
        POLYGON 12.245 3.160 15.055 3.160 15.055 3.115 15.345 3.115 15.345 3.345 15.055 3.345 15.055 3.300 12.245 3.300 12.245 3.345 11.955 3.345 11.955 3.115 12.245 3.115 ;
        POLYGON 1.775 2.820 5.605 2.820 5.605 2.775 5.895 2.775 5.895 2.820 8.885 2.820 8.885 2.775 9.175 2.775 9.175 3.005 8.885 3.005 8.885 2.960 5.895 2.960 5.895 3.005 5.605 3.005 5.605 2.960 1.775 2.960 1.775 3.005 1.485 3.005 1.485 2.775 1.775 2.775 ;
        POLYGON 10.015 2.820 10.665 2.820 10.665 2.775 10.955 2.775 10.955 3.005 10.665 3.005 10.665 2.960 10.015 2.960 10.015 3.005 9.725 3.005 9.725 2.775 10.015 2.775 ;
        POLYGON 8.755 2.480 10.205 2.480 10.205 2.435 10.495 2.435 10.495 2.665 10.205 2.665 10.205 2.620 8.755 2.620 8.755 2.665 8.465 2.665 8.465 2.435 8.755 2.435 ;
        POLYGON 13.145 2.480 14.215 2.480 14.215 2.435 14.505 2.435 14.505 2.665 14.215 2.665 14.215 2.620 13.145 2.620 13.145 2.665 12.855 2.665 12.855 2.435 13.145 2.435 ;
        POLYGON 4.245 2.480 6.575 2.480 6.575 2.435 6.865 2.435 6.865 2.665 6.575 2.665 6.575 2.620 4.245 2.620 4.245 2.665 3.955 2.665 3.955 2.435 4.245 2.435 ;
        POLYGON 3.825 2.140 10.665 2.140 10.665 2.095 10.955 2.095 10.955 2.325 10.665 2.325 10.665 2.280 3.825 2.280 3.825 2.325 3.535 2.325 3.535 2.095 3.825 2.095 ;
        POLYGON 1.255 2.140 1.905 2.140 1.905 2.095 2.195 2.095 2.195 2.325 1.905 2.325 1.905 2.280 1.255 2.280 1.255 2.325 0.965 2.325 0.965 2.095 1.255 2.095 ;
        POLYGON 5.085 1.800 5.605 1.800 5.605 1.755 5.895 1.755 5.895 1.800 8.045 1.800 8.045 1.755 8.335 1.755 8.335 1.800 8.885 1.800 8.885 1.755 9.175 1.755 9.175 1.985 8.885 1.985 8.885 1.940 8.335 1.940 8.335 1.985 8.045 1.985 8.045 1.940 5.895 1.940 5.895 1.985 5.605 1.985 5.605 1.940 5.085 1.940 5.085 1.985 4.795 1.985 4.795 1.755 5.085 1.755 ;
        POLYGON 14.505 1.800 15.055 1.800 15.055 1.755 15.345 1.755 15.345 1.985 15.055 1.985 15.055 1.940 14.505 1.940 14.505 1.985 14.215 1.985 14.215 1.755 14.505 1.755 ;
        POLYGON 2.675 1.460 3.325 1.460 3.325 1.415 3.615 1.415 3.615 1.645 3.325 1.645 3.325 1.600 2.675 1.600 2.675 1.645 2.385 1.645 2.385 1.415 2.675 1.415 ;
        POLYGON 6.865 1.460 10.205 1.460 10.205 1.415 10.495 1.415 10.495 1.645 10.205 1.645 10.205 1.600 6.865 1.600 6.865 1.645 6.575 1.645 6.575 1.415 6.865 1.415 ;
        POLYGON 5.925 1.120 6.985 1.120 6.985 1.075 7.275 1.075 7.275 1.305 6.985 1.305 6.985 1.260 5.925 1.260 5.925 1.305 5.635 1.305 5.635 1.075 5.925 1.075 ;
        POLYGON 9.175 1.120 11.435 1.120 11.435 1.075 11.725 1.075 11.725 1.120 12.375 1.120 12.375 1.075 12.665 1.075 12.665 1.305 12.375 1.305 12.375 1.260 11.725 1.260 11.725 1.305 11.435 1.305 11.435 1.260 9.175 1.260 9.175 1.305 8.885 1.305 8.885 1.075 9.175 1.075 ;
        POLYGON 12.245 0.780 14.215 0.780 14.215 0.735 14.505 0.735 14.505 0.965 14.215 0.965 14.215 0.920 12.245 0.920 12.245 0.965 11.955 0.965 11.955 0.735 12.245 0.735 ;
        POLYGON 1.775 0.780 4.795 0.780 4.795 0.735 5.085 0.735 5.085 0.780 8.045 0.780 8.045 0.735 8.335 0.735 8.335 0.965 8.045 0.965 8.045 0.920 5.085 0.920 5.085 0.965 4.795 0.965 4.795 0.920 1.775 0.920 1.775 0.965 1.485 0.965 1.485 0.735 1.775 0.735 ;
        POLYGON 4.035 0.440 9.975 0.440 9.975 0.395 10.265 0.395 10.265 0.440 11.125 0.440 11.125 0.395 11.415 0.395 11.415 0.625 11.125 0.625 11.125 0.580 10.265 0.580 10.265 0.625 9.975 0.625 9.975 0.580 4.035 0.580 4.035 0.625 3.745 0.625 3.745 0.395 4.035 0.395 ;
  END
END ep12_sdfbbp_1
END LIBRARY
