VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE lf_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END lf_core

MACRO inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.66 0.32 0.87 2.86 ;
        RECT 0.66 1.135 0.87 1.385 ;
        RECT 0.615 0.695 0.825 0.985 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.135 0.45 1.385 ;
        RECT 0.135 1.115 0.345 1.405 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 1.44 3.5 ;
        RECT 0.15 1.92 0.36 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.44 0.14 ;
        RECT 0.15 0 0.36 0.89 ;
    END
  END VSS
END inv_x1

MACRO inv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x2 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.66 0.32 0.87 2.86 ;
        RECT 0.66 1.135 0.87 1.385 ;
        RECT 0.615 1.115 0.825 1.405 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.47 1.135 1.83 1.385 ;
        RECT 1.575 1.115 1.785 1.405 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 1.92 3.5 ;
        RECT 0.15 1.92 0.36 3.36 ;
        RECT 1.17 1.92 1.38 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.92 0.14 ;
        RECT 0.15 0 0.36 0.89 ;
        RECT 1.17 0 1.38 0.89 ;
    END
  END VSS
END inv_x2

MACRO buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x2 0 0 ;
  SIZE 2.88 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.68 0.32 1.89 2.86 ;
        RECT 1.68 1.135 1.89 1.385 ;
        RECT 1.575 1.115 1.785 1.405 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.135 0.45 1.385 ;
        RECT 0.135 1.115 0.345 1.405 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 2.88 3.5 ;
        RECT 0.15 2.26 0.36 3.36 ;
        RECT 1.17 1.92 1.38 3.36 ;
        RECT 2.19 1.92 2.4 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 2.88 0.14 ;
        RECT 0.15 0 0.36 0.55 ;
        RECT 1.17 0 1.38 0.89 ;
        RECT 2.19 0 2.4 0.89 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.66 0.32 0.87 2.86 ;
      RECT 1.02 1.135 1.38 1.385 ;
      RECT 0.66 1.135 1.38 1.385 ;
  END
END buf_x2

MACRO tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN tiehi 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.66 1.92 0.87 2.86 ;
        RECT 0.615 1.955 0.825 2.245 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 1.44 3.5 ;
        RECT 0.15 1.92 0.36 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.44 0.14 ;
        RECT 0.15 0 0.36 0.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.66 0.32 0.87 1.385 ;
      RECT 0.99 1.135 1.35 1.385 ;
      RECT 0.66 1.135 1.35 1.385 ;
  END
END tiehi

MACRO tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN tielo 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.66 0.32 0.87 0.92 ;
        RECT 0.575 0.735 0.865 0.945 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 1.44 3.5 ;
        RECT 0.15 2.6 0.36 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.44 0.14 ;
        RECT 0.15 0 0.36 0.89 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.66 1.135 0.87 2.86 ;
      RECT 0.99 1.135 1.35 1.385 ;
      RECT 0.66 1.135 1.35 1.385 ;
  END
END tielo

MACRO tgff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tgff_x1 0 0 ;
  SIZE 10.08 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.57 0.74 9.83 0.94 ;
        RECT 9.6 0.84 9.8 1.26 ;
        RECT 9.6 1.16 9.8 1.36 ;
        RECT 9.6 1.26 9.8 1.68 ;
        RECT 9.6 1.58 9.8 1.78 ;
        RECT 9.6 1.68 9.8 2.1 ;
        RECT 9.57 2 9.83 2.2 ;
        RECT 9.6 2.1 9.8 2.52 ;
        RECT 9.57 2.42 9.83 2.62 ;
        RECT 9.6 1.155 9.985 1.365 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.535 1.16 0.795 1.36 ;
        RECT 0.565 1.26 0.765 1.68 ;
        RECT 0.565 1.58 0.765 1.78 ;
        RECT 0.535 1.155 0.865 1.365 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.505 0.32 2.705 0.52 ;
        RECT 2.605 0.32 2.86 0.52 ;
        RECT 2.505 0.42 2.705 0.84 ;
        RECT 2.505 0.74 2.705 0.94 ;
        RECT 2.505 0.84 2.705 1.26 ;
        RECT 2.505 1.16 2.705 1.36 ;
        RECT 2.505 1.26 2.705 1.68 ;
        RECT 2.505 1.58 2.705 1.78 ;
        RECT 2.505 1.68 2.705 2.1 ;
        RECT 2.505 2 2.705 2.2 ;
        RECT 2.505 2.1 2.705 2.52 ;
        RECT 2.475 2.42 2.735 2.62 ;
        RECT 2.76 0.32 2.96 0.52 ;
        RECT 2.86 0.32 3.115 0.52 ;
        RECT 3.015 0.32 3.215 0.52 ;
        RECT 3.115 0.32 3.37 0.52 ;
        RECT 3.27 0.32 3.47 0.52 ;
        RECT 3.37 0.32 3.625 0.52 ;
        RECT 3.525 0.32 3.725 0.52 ;
        RECT 3.525 0.42 3.725 0.84 ;
        RECT 3.495 0.74 3.755 0.94 ;
        RECT 2.495 1.995 2.785 2.205 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 10.08 3.5 ;
        RECT 0.79 2.42 1.05 2.62 ;
        RECT 0.82 2.52 1.02 2.94 ;
        RECT 0.82 2.84 1.02 3.04 ;
        RECT 0.82 2.94 1.02 3.36 ;
        RECT 4.005 2.42 4.265 2.62 ;
        RECT 4.035 2.52 4.235 2.94 ;
        RECT 4.035 2.84 4.235 3.04 ;
        RECT 4.035 2.94 4.235 3.36 ;
        RECT 7.25 2 7.45 2.2 ;
        RECT 7.35 2 7.605 2.2 ;
        RECT 7.25 2.1 7.45 2.52 ;
        RECT 7.22 2.42 7.48 2.62 ;
        RECT 7.505 2 7.705 2.2 ;
        RECT 7.605 2 7.86 2.2 ;
        RECT 7.76 2 7.96 2.2 ;
        RECT 7.86 2 8.27 2.2 ;
        RECT 8.17 2 8.37 2.2 ;
        RECT 8.17 2.1 8.37 2.52 ;
        RECT 8.17 2.42 8.37 2.62 ;
        RECT 8.27 2.42 8.68 2.62 ;
        RECT 8.55 2.42 8.81 2.62 ;
        RECT 8.68 2.42 8.935 2.62 ;
        RECT 8.835 2.42 9.035 2.62 ;
        RECT 8.935 2.42 9.19 2.62 ;
        RECT 9.06 2.42 9.32 2.62 ;
        RECT 9.09 2.52 9.29 2.94 ;
        RECT 9.09 2.84 9.29 3.04 ;
        RECT 9.09 2.94 9.29 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 10.08 0.14 ;
        RECT 0.82 0.32 1.02 0.52 ;
        RECT 0.82 0.42 1.02 0.84 ;
        RECT 0.82 0 1.02 0.42 ;
        RECT 0.79 0.74 1.05 0.94 ;
        RECT 1.995 0.32 2.195 0.52 ;
        RECT 1.995 0.42 2.195 0.84 ;
        RECT 1.995 0 2.195 0.42 ;
        RECT 1.965 0.74 2.225 0.94 ;
        RECT 4.035 0.32 4.235 0.52 ;
        RECT 4.035 0.42 4.235 0.84 ;
        RECT 4.035 0 4.235 0.42 ;
        RECT 4.005 0.74 4.265 0.94 ;
        RECT 5.21 0.32 5.41 0.52 ;
        RECT 5.21 0.42 5.41 0.84 ;
        RECT 5.21 0 5.41 0.42 ;
        RECT 5.18 0.74 5.44 0.94 ;
        RECT 8.55 0.74 8.81 0.94 ;
        RECT 8.68 0.74 8.935 0.94 ;
        RECT 8.835 0.74 9.035 0.94 ;
        RECT 8.935 0.74 9.19 0.94 ;
        RECT 9.09 0.32 9.29 0.52 ;
        RECT 9.09 0.42 9.29 0.84 ;
        RECT 9.09 0 9.29 0.42 ;
        RECT 9.06 0.74 9.32 0.94 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.32 0.385 0.52 ;
      RECT 0.155 0.42 0.355 0.84 ;
      RECT 0.125 0.74 0.385 0.94 ;
      RECT 0.155 0.84 0.355 1.26 ;
      RECT 0.155 1.16 0.355 1.36 ;
      RECT 0.155 1.26 0.355 1.68 ;
      RECT 0.155 1.58 0.355 1.78 ;
      RECT 0.155 1.68 0.355 2.1 ;
      RECT 0.155 2 0.355 2.2 ;
      RECT 0.155 2.1 0.355 2.52 ;
      RECT 0.125 2.42 0.385 2.62 ;
      RECT 1.455 0.74 1.715 0.94 ;
      RECT 1.485 0.84 1.685 1.26 ;
      RECT 1.485 1.16 1.685 1.36 ;
      RECT 1.485 1.26 1.685 1.68 ;
      RECT 1.485 1.58 1.685 1.78 ;
      RECT 1.485 1.68 1.685 2.1 ;
      RECT 1.485 2 1.685 2.2 ;
      RECT 1.485 2.1 1.685 2.52 ;
      RECT 1.455 2.42 1.715 2.62 ;
      RECT 1.485 2.52 1.685 2.94 ;
      RECT 1.455 2.84 1.715 3.04 ;
      RECT 1.965 1.58 2.225 1.78 ;
      RECT 1.995 1.68 2.195 2.1 ;
      RECT 1.995 2 2.195 2.2 ;
      RECT 1.995 2.1 2.195 2.52 ;
      RECT 1.995 2.42 2.195 2.62 ;
      RECT 1.995 2.52 2.195 2.94 ;
      RECT 1.995 2.84 2.195 3.04 ;
      RECT 2.095 2.84 2.35 3.04 ;
      RECT 2.25 2.84 2.45 3.04 ;
      RECT 2.35 2.84 2.605 3.04 ;
      RECT 2.505 2.84 2.705 3.04 ;
      RECT 2.605 2.84 2.86 3.04 ;
      RECT 2.76 2.84 2.96 3.04 ;
      RECT 2.86 2.84 3.115 3.04 ;
      RECT 2.985 0.74 3.245 0.94 ;
      RECT 3.015 0.84 3.215 1.26 ;
      RECT 3.015 1.16 3.215 1.36 ;
      RECT 3.115 1.16 3.37 1.36 ;
      RECT 3.015 1.26 3.215 1.68 ;
      RECT 3.015 1.58 3.215 1.78 ;
      RECT 3.015 1.68 3.215 2.1 ;
      RECT 3.015 2 3.215 2.2 ;
      RECT 3.015 2.1 3.215 2.52 ;
      RECT 2.985 2.42 3.245 2.62 ;
      RECT 3.015 2.84 3.215 3.04 ;
      RECT 3.115 2.84 3.37 3.04 ;
      RECT 3.27 1.16 3.47 1.36 ;
      RECT 3.37 1.16 3.625 1.36 ;
      RECT 3.27 2.84 3.47 3.04 ;
      RECT 3.37 2.84 3.625 3.04 ;
      RECT 3.525 1.16 3.725 1.36 ;
      RECT 3.625 1.16 3.88 1.36 ;
      RECT 3.525 2 3.725 2.2 ;
      RECT 3.625 2 3.88 2.2 ;
      RECT 3.525 2.1 3.725 2.52 ;
      RECT 3.525 2.42 3.725 2.62 ;
      RECT 3.525 2.52 3.725 2.94 ;
      RECT 3.525 2.84 3.725 3.04 ;
      RECT 3.78 1.16 3.98 1.36 ;
      RECT 3.88 1.16 4.135 1.36 ;
      RECT 3.75 1.58 4.01 1.78 ;
      RECT 3.78 1.68 3.98 2.1 ;
      RECT 3.78 2 3.98 2.2 ;
      RECT 3.88 2 4.135 2.2 ;
      RECT 4.035 1.16 4.235 1.36 ;
      RECT 4.135 1.16 4.39 1.36 ;
      RECT 4.035 2 4.235 2.2 ;
      RECT 4.135 2 4.39 2.2 ;
      RECT 4.26 1.16 4.52 1.36 ;
      RECT 4.29 2 4.49 2.2 ;
      RECT 4.39 2 4.8 2.2 ;
      RECT 4.67 0.74 4.93 0.94 ;
      RECT 4.7 0.84 4.9 1.26 ;
      RECT 4.7 1.16 4.9 1.36 ;
      RECT 4.8 1.16 5.055 1.36 ;
      RECT 4.7 1.26 4.9 1.68 ;
      RECT 4.7 1.58 4.9 1.78 ;
      RECT 4.7 1.68 4.9 2.1 ;
      RECT 4.7 2 4.9 2.2 ;
      RECT 4.7 2.1 4.9 2.52 ;
      RECT 4.67 2.42 4.93 2.62 ;
      RECT 4.955 1.16 5.155 1.36 ;
      RECT 5.055 1.16 5.31 1.36 ;
      RECT 5.21 1.16 5.41 1.36 ;
      RECT 5.31 1.16 5.565 1.36 ;
      RECT 5.18 1.58 5.44 1.78 ;
      RECT 5.21 1.68 5.41 2.1 ;
      RECT 5.21 2 5.41 2.2 ;
      RECT 5.21 2.1 5.41 2.52 ;
      RECT 5.21 2.42 5.41 2.62 ;
      RECT 5.21 2.52 5.41 2.94 ;
      RECT 5.21 2.84 5.41 3.04 ;
      RECT 5.31 2.84 5.565 3.04 ;
      RECT 5.465 1.16 5.665 1.36 ;
      RECT 5.565 1.16 5.82 1.36 ;
      RECT 5.465 2.84 5.665 3.04 ;
      RECT 5.565 2.84 5.82 3.04 ;
      RECT 5.72 0.32 5.92 0.52 ;
      RECT 5.82 0.32 6.075 0.52 ;
      RECT 5.72 0.42 5.92 0.84 ;
      RECT 5.72 0.74 5.92 0.94 ;
      RECT 5.72 0.84 5.92 1.26 ;
      RECT 5.72 1.16 5.92 1.36 ;
      RECT 5.72 1.26 5.92 1.68 ;
      RECT 5.72 1.58 5.92 1.78 ;
      RECT 5.72 1.68 5.92 2.1 ;
      RECT 5.72 2 5.92 2.2 ;
      RECT 5.72 2.1 5.92 2.52 ;
      RECT 5.69 2.42 5.95 2.62 ;
      RECT 5.72 2.84 5.92 3.04 ;
      RECT 5.82 2.84 6.075 3.04 ;
      RECT 5.975 0.32 6.175 0.52 ;
      RECT 6.075 0.32 6.33 0.52 ;
      RECT 5.975 2.84 6.175 3.04 ;
      RECT 6.075 2.84 6.33 3.04 ;
      RECT 6.23 0.32 6.43 0.52 ;
      RECT 6.33 0.32 6.585 0.52 ;
      RECT 6.2 0.74 6.46 0.94 ;
      RECT 6.23 0.84 6.43 1.26 ;
      RECT 6.23 1.16 6.43 1.36 ;
      RECT 6.33 1.16 6.585 1.36 ;
      RECT 6.23 1.26 6.43 1.68 ;
      RECT 6.23 1.58 6.43 1.78 ;
      RECT 6.23 1.68 6.43 2.1 ;
      RECT 6.23 2 6.43 2.2 ;
      RECT 6.23 2.1 6.43 2.52 ;
      RECT 6.2 2.42 6.46 2.62 ;
      RECT 6.23 2.84 6.43 3.04 ;
      RECT 6.33 2.84 6.585 3.04 ;
      RECT 6.485 0.32 6.685 0.52 ;
      RECT 6.585 0.32 6.84 0.52 ;
      RECT 6.485 1.16 6.685 1.36 ;
      RECT 6.585 1.16 6.84 1.36 ;
      RECT 6.485 2.84 6.685 3.04 ;
      RECT 6.585 2.84 6.84 3.04 ;
      RECT 6.74 0.32 6.94 0.52 ;
      RECT 6.74 0.42 6.94 0.84 ;
      RECT 6.71 0.74 6.97 0.94 ;
      RECT 6.74 1.16 6.94 1.36 ;
      RECT 6.84 1.16 7.095 1.36 ;
      RECT 6.74 1.58 6.94 1.78 ;
      RECT 6.84 1.58 7.095 1.78 ;
      RECT 6.74 1.68 6.94 2.1 ;
      RECT 6.74 2 6.94 2.2 ;
      RECT 6.74 2.1 6.94 2.52 ;
      RECT 6.74 2.42 6.94 2.62 ;
      RECT 6.74 2.52 6.94 2.94 ;
      RECT 6.74 2.84 6.94 3.04 ;
      RECT 6.84 2.84 7.095 3.04 ;
      RECT 6.995 1.16 7.195 1.36 ;
      RECT 7.095 1.16 7.35 1.36 ;
      RECT 6.995 1.58 7.195 1.78 ;
      RECT 7.095 1.58 7.35 1.78 ;
      RECT 6.965 2.84 7.225 3.04 ;
      RECT 7.095 2.84 7.35 3.04 ;
      RECT 7.25 0.32 7.45 0.52 ;
      RECT 7.35 0.32 7.605 0.52 ;
      RECT 7.25 0.42 7.45 0.84 ;
      RECT 7.25 0.74 7.45 0.94 ;
      RECT 7.25 0.84 7.45 1.26 ;
      RECT 7.25 1.16 7.45 1.36 ;
      RECT 7.25 1.58 7.45 1.78 ;
      RECT 7.35 1.58 7.605 1.78 ;
      RECT 7.25 2.84 7.45 3.04 ;
      RECT 7.35 2.84 7.605 3.04 ;
      RECT 7.505 0.32 7.705 0.52 ;
      RECT 7.605 0.32 7.86 0.52 ;
      RECT 7.505 1.58 7.705 1.78 ;
      RECT 7.605 1.58 7.86 1.78 ;
      RECT 7.505 2.84 7.705 3.04 ;
      RECT 7.605 2.84 7.86 3.04 ;
      RECT 7.73 0.32 7.99 0.52 ;
      RECT 7.73 0.74 7.99 0.94 ;
      RECT 7.76 0.84 7.96 1.26 ;
      RECT 7.76 1.16 7.96 1.36 ;
      RECT 7.76 1.26 7.96 1.68 ;
      RECT 7.76 1.58 7.96 1.78 ;
      RECT 7.73 2.42 7.99 2.62 ;
      RECT 7.76 2.52 7.96 2.94 ;
      RECT 7.76 2.84 7.96 3.04 ;
      RECT 8.55 2 8.81 2.2 ;
      RECT 8.68 2 8.935 2.2 ;
      RECT 8.835 2 9.035 2.2 ;
      RECT 8.935 2 9.19 2.2 ;
      RECT 9.06 1.16 9.32 1.36 ;
      RECT 9.09 1.26 9.29 1.68 ;
      RECT 9.09 1.58 9.29 1.78 ;
      RECT 9.09 1.68 9.29 2.1 ;
      RECT 9.09 2 9.29 2.2 ;
  END
END tgff_x1

MACRO tspc15_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc15_x1 0 0 ;
  SIZE 6.72 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.185 0.74 3.445 0.94 ;
        RECT 3.315 0.74 3.57 0.94 ;
        RECT 3.215 2 3.415 2.2 ;
        RECT 3.315 2 3.57 2.2 ;
        RECT 3.215 2.1 3.415 2.52 ;
        RECT 3.215 2.1 3.67 2.52 ;
        RECT 3.185 2.42 3.445 2.62 ;
        RECT 3.315 2.42 3.57 2.62 ;
        RECT 3.47 0.74 3.67 0.94 ;
        RECT 3.47 0.84 3.67 1.26 ;
        RECT 3.47 1.16 3.67 1.36 ;
        RECT 3.47 1.26 3.67 1.68 ;
        RECT 3.47 1.58 3.67 1.78 ;
        RECT 3.57 1.58 3.825 1.78 ;
        RECT 3.47 1.68 3.67 2.1 ;
        RECT 3.47 2 3.67 2.2 ;
        RECT 3.47 2.1 3.67 2.52 ;
        RECT 3.47 2.42 3.67 2.62 ;
        RECT 3.57 2.42 3.825 2.62 ;
        RECT 3.725 1.58 3.925 1.78 ;
        RECT 3.825 1.58 4.08 1.78 ;
        RECT 3.695 2.42 3.955 2.62 ;
        RECT 3.98 1.58 4.18 1.78 ;
        RECT 4.08 1.58 4.335 1.78 ;
        RECT 4.235 1.58 4.435 1.78 ;
        RECT 4.335 1.58 4.59 1.78 ;
        RECT 4.49 1.58 4.69 1.78 ;
        RECT 4.59 1.58 4.845 1.78 ;
        RECT 4.745 1.58 4.945 1.78 ;
        RECT 4.845 1.58 5.1 1.78 ;
        RECT 5 1.58 5.2 1.78 ;
        RECT 5.1 1.58 5.355 1.78 ;
        RECT 5.255 1.58 5.455 1.78 ;
        RECT 5.355 1.58 5.61 1.78 ;
        RECT 5.48 1.58 5.74 1.78 ;
        RECT 5.61 1.58 5.865 1.78 ;
        RECT 5.765 1.58 5.965 1.78 ;
        RECT 2.975 0.735 3.67 0.945 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.665 0.74 0.865 0.94 ;
        RECT 0.665 0.84 0.865 1.26 ;
        RECT 0.635 1.16 0.895 1.36 ;
        RECT 0.575 1.155 0.895 1.365 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 2 0.355 2.2 ;
        RECT 0.155 2.1 0.355 2.52 ;
        RECT 0.125 2.42 0.385 2.62 ;
        RECT 0.095 1.995 0.385 2.205 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 6.72 3.5 ;
        RECT 1.655 2.42 1.915 2.62 ;
        RECT 1.785 2.42 2.04 2.62 ;
        RECT 1.685 2.52 1.885 2.94 ;
        RECT 1.685 2.84 1.885 3.04 ;
        RECT 1.685 2.94 1.885 3.36 ;
        RECT 1.94 2.42 2.14 2.62 ;
        RECT 2.04 2.42 2.295 2.62 ;
        RECT 2.165 2.42 2.425 2.62 ;
        RECT 5.225 2.42 5.485 2.62 ;
        RECT 5.255 2.52 5.455 2.94 ;
        RECT 5.255 2.84 5.455 3.04 ;
        RECT 5.255 2.94 5.455 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 6.72 0.14 ;
        RECT 2.195 0.32 2.395 0.52 ;
        RECT 2.195 0.42 2.395 0.84 ;
        RECT 2.195 0 2.395 0.42 ;
        RECT 2.165 0.74 2.425 0.94 ;
        RECT 5.255 0.32 5.455 0.52 ;
        RECT 5.255 0.42 5.455 0.84 ;
        RECT 5.255 0 5.455 0.42 ;
        RECT 5.225 0.74 5.485 0.94 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.665 1.58 0.865 1.78 ;
      RECT 0.765 1.58 1.02 1.78 ;
      RECT 0.665 1.68 0.865 2.1 ;
      RECT 0.665 2 0.865 2.2 ;
      RECT 0.665 2.1 0.865 2.52 ;
      RECT 0.635 2.42 0.895 2.62 ;
      RECT 0.92 1.58 1.12 1.78 ;
      RECT 1.02 1.58 1.275 1.78 ;
      RECT 1.145 0.74 1.405 0.94 ;
      RECT 1.275 0.74 1.53 0.94 ;
      RECT 1.145 1.58 1.405 1.78 ;
      RECT 1.175 2 1.375 2.2 ;
      RECT 1.275 2 1.53 2.2 ;
      RECT 1.175 2.1 1.375 2.52 ;
      RECT 1.145 2.42 1.405 2.62 ;
      RECT 1.43 0.74 1.63 0.94 ;
      RECT 1.53 0.74 1.785 0.94 ;
      RECT 1.43 2 1.63 2.2 ;
      RECT 1.53 2 1.785 2.2 ;
      RECT 1.685 0.74 1.885 0.94 ;
      RECT 1.685 0.84 1.885 1.26 ;
      RECT 1.685 1.16 1.885 1.36 ;
      RECT 1.785 1.16 2.04 1.36 ;
      RECT 1.685 1.26 1.885 1.68 ;
      RECT 1.685 1.58 1.885 1.78 ;
      RECT 1.685 1.68 1.885 2.1 ;
      RECT 1.685 2 1.885 2.2 ;
      RECT 1.94 1.16 2.14 1.36 ;
      RECT 2.04 1.16 2.295 1.36 ;
      RECT 2.195 1.16 2.395 1.36 ;
      RECT 2.295 1.16 2.55 1.36 ;
      RECT 2.195 1.26 2.395 1.68 ;
      RECT 2.165 1.58 2.425 1.78 ;
      RECT 2.45 1.16 2.65 1.36 ;
      RECT 2.55 1.16 2.805 1.36 ;
      RECT 2.705 1.16 2.905 1.36 ;
      RECT 2.805 1.16 3.06 1.36 ;
      RECT 2.93 1.16 3.19 1.36 ;
      RECT 4.205 1.16 4.465 1.36 ;
      RECT 4.335 1.16 4.59 1.36 ;
      RECT 4.49 1.16 4.69 1.36 ;
      RECT 4.59 1.16 4.845 1.36 ;
      RECT 4.715 1.16 4.975 1.36 ;
      RECT 4.845 1.16 5.1 1.36 ;
      RECT 5 1.16 5.2 1.36 ;
      RECT 5.1 1.16 5.355 1.36 ;
      RECT 5.255 1.16 5.455 1.36 ;
      RECT 5.355 1.16 5.61 1.36 ;
      RECT 5.51 1.16 5.71 1.36 ;
      RECT 5.61 1.16 5.865 1.36 ;
      RECT 5.765 1.16 5.965 1.36 ;
      RECT 5.865 1.16 6.12 1.36 ;
      RECT 6.02 1.16 6.22 1.36 ;
      RECT 6.12 1.16 6.375 1.36 ;
      RECT 6.245 0.74 6.505 0.94 ;
      RECT 6.275 0.84 6.475 1.26 ;
      RECT 6.275 1.16 6.475 1.36 ;
      RECT 6.275 1.26 6.475 1.68 ;
      RECT 6.275 1.58 6.475 1.78 ;
      RECT 6.275 1.68 6.475 2.1 ;
      RECT 6.275 2 6.475 2.2 ;
      RECT 6.275 2.1 6.475 2.52 ;
      RECT 6.245 2.42 6.505 2.62 ;
  END
END tspc15_x1

MACRO lrff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lrff_x1 0 0 ;
  SIZE 8.16 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.245 1.16 6.505 1.36 ;
        RECT 6.375 1.16 6.63 1.36 ;
        RECT 6.53 1.16 6.73 1.36 ;
        RECT 6.63 1.16 6.885 1.36 ;
        RECT 6.785 1.16 6.985 1.36 ;
        RECT 6.885 1.16 7.14 1.36 ;
        RECT 7.04 1.16 7.24 1.36 ;
        RECT 7.14 1.16 7.395 1.36 ;
        RECT 7.295 1.16 7.495 1.36 ;
        RECT 7.395 1.16 7.65 1.36 ;
        RECT 7.55 1.16 7.75 1.36 ;
        RECT 7.65 1.16 7.905 1.36 ;
        RECT 7.775 0.74 8.035 0.94 ;
        RECT 7.805 0.84 8.005 1.26 ;
        RECT 7.805 1.16 8.005 1.36 ;
        RECT 7.805 1.26 8.005 1.68 ;
        RECT 7.805 1.58 8.005 1.78 ;
        RECT 7.805 1.68 8.005 2.1 ;
        RECT 7.805 2 8.005 2.2 ;
        RECT 7.805 2.1 8.005 2.52 ;
        RECT 7.775 2.42 8.035 2.62 ;
        RECT 6.245 1.155 8.005 1.365 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.97 1.16 5.23 1.36 ;
        RECT 5.1 1.16 5.355 1.36 ;
        RECT 5.255 1.16 5.455 1.36 ;
        RECT 4.895 1.155 5.455 1.365 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 1.16 0.895 1.36 ;
        RECT 0.765 1.16 1.02 1.36 ;
        RECT 0.92 1.16 1.12 1.36 ;
        RECT 0.575 1.155 1.12 1.365 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 8.16 3.5 ;
        RECT 1.145 2.42 1.405 2.62 ;
        RECT 1.175 2.52 1.375 2.94 ;
        RECT 1.175 2.84 1.375 3.04 ;
        RECT 1.175 2.94 1.375 3.36 ;
        RECT 3.695 2.42 3.955 2.62 ;
        RECT 3.825 2.42 4.08 2.62 ;
        RECT 3.98 2.42 4.18 2.62 ;
        RECT 4.08 2.42 4.335 2.62 ;
        RECT 4.205 2.42 4.465 2.62 ;
        RECT 4.235 2.52 4.435 2.94 ;
        RECT 4.235 2.84 4.435 3.04 ;
        RECT 4.235 2.94 4.435 3.36 ;
        RECT 6.755 2.42 7.015 2.62 ;
        RECT 6.885 2.42 7.14 2.62 ;
        RECT 7.04 2.42 7.24 2.62 ;
        RECT 7.14 2.42 7.395 2.62 ;
        RECT 7.265 2.42 7.525 2.62 ;
        RECT 7.295 2.52 7.495 2.94 ;
        RECT 7.295 2.84 7.495 3.04 ;
        RECT 7.295 2.94 7.495 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 8.16 0.14 ;
        RECT 0.665 0.32 0.865 0.52 ;
        RECT 0.665 0.42 0.865 0.84 ;
        RECT 0.665 0 0.865 0.42 ;
        RECT 0.635 0.74 0.895 0.94 ;
        RECT 0.765 0.74 1.02 0.94 ;
        RECT 0.92 0.74 1.12 0.94 ;
        RECT 1.02 0.74 1.275 0.94 ;
        RECT 1.145 0.74 1.405 0.94 ;
        RECT 4.235 0.32 4.435 0.52 ;
        RECT 4.235 0.42 4.435 0.84 ;
        RECT 4.235 0 4.435 0.42 ;
        RECT 4.205 0.74 4.465 0.94 ;
        RECT 6.755 0.74 7.015 0.94 ;
        RECT 6.885 0.74 7.14 0.94 ;
        RECT 7.04 0.74 7.24 0.94 ;
        RECT 7.14 0.74 7.395 0.94 ;
        RECT 7.295 0.32 7.495 0.52 ;
        RECT 7.295 0.42 7.495 0.84 ;
        RECT 7.295 0 7.495 0.42 ;
        RECT 7.265 0.74 7.525 0.94 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.74 0.385 0.94 ;
      RECT 0.155 0.84 0.355 1.26 ;
      RECT 0.155 1.16 0.355 1.36 ;
      RECT 0.155 1.26 0.355 1.68 ;
      RECT 0.155 1.58 0.355 1.78 ;
      RECT 0.255 1.58 0.51 1.78 ;
      RECT 0.155 1.68 0.355 2.1 ;
      RECT 0.155 2 0.355 2.2 ;
      RECT 0.155 2.1 0.355 2.52 ;
      RECT 0.125 2.42 0.385 2.62 ;
      RECT 0.41 1.58 0.61 1.78 ;
      RECT 0.51 1.58 0.765 1.78 ;
      RECT 0.665 1.58 0.865 1.78 ;
      RECT 0.765 1.58 1.02 1.78 ;
      RECT 0.665 2 0.865 2.2 ;
      RECT 0.765 2 1.02 2.2 ;
      RECT 0.665 2.1 0.865 2.52 ;
      RECT 0.635 2.42 0.895 2.62 ;
      RECT 0.92 1.58 1.12 1.78 ;
      RECT 1.02 1.58 1.275 1.78 ;
      RECT 0.92 2 1.12 2.2 ;
      RECT 1.02 2 1.275 2.2 ;
      RECT 1.175 1.58 1.375 1.78 ;
      RECT 1.275 1.58 1.53 1.78 ;
      RECT 1.175 2 1.375 2.2 ;
      RECT 1.275 2 1.53 2.2 ;
      RECT 1.43 1.58 1.63 1.78 ;
      RECT 1.53 1.58 1.785 1.78 ;
      RECT 1.43 2 1.63 2.2 ;
      RECT 1.53 2 1.785 2.2 ;
      RECT 1.685 0.32 1.885 0.52 ;
      RECT 1.785 0.32 2.04 0.52 ;
      RECT 1.685 0.42 1.885 0.84 ;
      RECT 1.655 0.74 1.915 0.94 ;
      RECT 1.685 1.58 1.885 1.78 ;
      RECT 1.785 1.58 2.04 1.78 ;
      RECT 1.685 2 1.885 2.2 ;
      RECT 1.685 2.1 1.885 2.52 ;
      RECT 1.655 2.42 1.915 2.62 ;
      RECT 1.94 0.32 2.14 0.52 ;
      RECT 2.04 0.32 2.295 0.52 ;
      RECT 1.91 1.58 2.17 1.78 ;
      RECT 2.195 0.32 2.395 0.52 ;
      RECT 2.295 0.32 2.55 0.52 ;
      RECT 2.165 0.74 2.425 0.94 ;
      RECT 2.295 0.74 2.55 0.94 ;
      RECT 2.165 2.42 2.425 2.62 ;
      RECT 2.295 2.42 2.55 2.62 ;
      RECT 2.45 0.32 2.65 0.52 ;
      RECT 2.55 0.32 2.805 0.52 ;
      RECT 2.45 0.74 2.65 0.94 ;
      RECT 2.55 0.74 2.805 0.94 ;
      RECT 2.45 2.42 2.65 2.62 ;
      RECT 2.55 2.42 2.805 2.62 ;
      RECT 2.705 0.32 2.905 0.52 ;
      RECT 2.805 0.32 3.06 0.52 ;
      RECT 2.675 0.74 2.935 0.94 ;
      RECT 2.705 0.84 2.905 1.26 ;
      RECT 2.705 1.16 2.905 1.36 ;
      RECT 2.805 1.16 3.06 1.36 ;
      RECT 2.705 1.26 2.905 1.68 ;
      RECT 2.705 1.58 2.905 1.78 ;
      RECT 2.705 1.68 2.905 2.1 ;
      RECT 2.705 2 2.905 2.2 ;
      RECT 2.705 2.1 2.905 2.52 ;
      RECT 2.675 2.42 2.935 2.62 ;
      RECT 2.96 0.32 3.16 0.52 ;
      RECT 3.06 0.32 3.315 0.52 ;
      RECT 2.96 1.16 3.16 1.36 ;
      RECT 3.06 1.16 3.315 1.36 ;
      RECT 3.215 0.32 3.415 0.52 ;
      RECT 3.315 0.32 3.57 0.52 ;
      RECT 3.215 1.16 3.415 1.36 ;
      RECT 3.315 1.16 3.57 1.36 ;
      RECT 3.185 1.58 3.445 1.78 ;
      RECT 3.315 1.58 3.57 1.78 ;
      RECT 3.47 0.32 3.67 0.52 ;
      RECT 3.57 0.32 3.825 0.52 ;
      RECT 3.47 1.16 3.67 1.36 ;
      RECT 3.57 1.16 3.825 1.36 ;
      RECT 3.47 1.58 3.67 1.78 ;
      RECT 3.57 1.58 3.825 1.78 ;
      RECT 3.725 0.32 3.925 0.52 ;
      RECT 3.725 0.42 3.925 0.84 ;
      RECT 3.695 0.74 3.955 0.94 ;
      RECT 3.725 1.16 3.925 1.36 ;
      RECT 3.825 1.16 4.08 1.36 ;
      RECT 3.725 1.58 3.925 1.78 ;
      RECT 3.825 1.58 4.08 1.78 ;
      RECT 3.98 1.16 4.18 1.36 ;
      RECT 4.08 1.16 4.335 1.36 ;
      RECT 3.98 1.58 4.18 1.78 ;
      RECT 4.08 1.58 4.335 1.78 ;
      RECT 4.205 1.16 4.465 1.36 ;
      RECT 4.235 1.58 4.435 1.78 ;
      RECT 4.335 1.58 4.59 1.78 ;
      RECT 4.49 1.58 4.69 1.78 ;
      RECT 4.59 1.58 4.845 1.78 ;
      RECT 4.745 1.58 4.945 1.78 ;
      RECT 4.745 1.68 4.945 2.1 ;
      RECT 4.745 2 4.945 2.2 ;
      RECT 4.745 2.1 4.945 2.52 ;
      RECT 4.715 2.42 4.975 2.62 ;
      RECT 4.845 2.42 5.1 2.62 ;
      RECT 5 2.42 5.2 2.62 ;
      RECT 5.1 2.42 5.355 2.62 ;
      RECT 5.225 0.74 5.485 0.94 ;
      RECT 5.355 0.74 5.61 0.94 ;
      RECT 5.255 2.42 5.455 2.62 ;
      RECT 5.355 2.42 5.61 2.62 ;
      RECT 5.51 0.74 5.71 0.94 ;
      RECT 5.61 0.74 5.865 0.94 ;
      RECT 5.51 2.42 5.71 2.62 ;
      RECT 5.61 2.42 5.865 2.62 ;
      RECT 5.735 0.74 5.995 0.94 ;
      RECT 5.765 0.84 5.965 1.26 ;
      RECT 5.765 1.16 5.965 1.36 ;
      RECT 5.765 1.26 5.965 1.68 ;
      RECT 5.765 1.58 5.965 1.78 ;
      RECT 5.865 1.58 6.12 1.78 ;
      RECT 5.765 1.68 5.965 2.1 ;
      RECT 5.765 2 5.965 2.2 ;
      RECT 5.765 2.1 5.965 2.52 ;
      RECT 5.735 2.42 5.995 2.62 ;
      RECT 6.02 1.58 6.22 1.78 ;
      RECT 6.12 1.58 6.375 1.78 ;
      RECT 6.275 1.58 6.475 1.78 ;
      RECT 6.375 1.58 6.63 1.78 ;
      RECT 6.53 1.58 6.73 1.78 ;
      RECT 6.63 1.58 6.885 1.78 ;
      RECT 6.785 1.58 6.985 1.78 ;
      RECT 6.885 1.58 7.14 1.78 ;
      RECT 7.04 1.58 7.24 1.78 ;
      RECT 7.14 1.58 7.395 1.78 ;
      RECT 7.265 1.58 7.525 1.78 ;
  END
END lrff_x1

MACRO tgffr_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tgffr_x1 0 0 ;
  SIZE 11.04 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.74 0.385 0.94 ;
        RECT 0.155 0.84 0.355 1.26 ;
        RECT 0.155 1.16 0.355 1.36 ;
        RECT 0.155 1.26 0.355 1.68 ;
        RECT 0.155 1.58 0.355 1.78 ;
        RECT 0.155 1.68 0.355 2.1 ;
        RECT 0.125 2 0.385 2.2 ;
        RECT 0.155 2.1 0.355 2.52 ;
        RECT 0.125 2.42 0.385 2.62 ;
        RECT 0.095 1.155 0.385 1.365 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.27 1.16 9.53 1.36 ;
        RECT 9.4 1.16 9.655 1.36 ;
        RECT 9.555 1.16 9.755 1.36 ;
        RECT 9.215 1.155 9.755 1.365 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.85 0.32 7.05 0.52 ;
        RECT 6.95 0.32 7.205 0.52 ;
        RECT 6.85 0.42 7.05 0.84 ;
        RECT 6.82 0.74 7.08 0.94 ;
        RECT 7.105 0.32 7.305 0.52 ;
        RECT 7.205 0.32 7.46 0.52 ;
        RECT 7.36 0.32 7.56 0.52 ;
        RECT 7.46 0.32 7.715 0.52 ;
        RECT 7.615 0.32 7.815 0.52 ;
        RECT 7.715 0.32 7.97 0.52 ;
        RECT 7.87 0.32 8.07 0.52 ;
        RECT 7.87 0.42 8.07 0.84 ;
        RECT 7.87 0.74 8.07 0.94 ;
        RECT 7.87 0.84 8.07 1.26 ;
        RECT 7.87 1.16 8.07 1.36 ;
        RECT 7.87 1.26 8.07 1.68 ;
        RECT 7.87 1.58 8.07 1.78 ;
        RECT 7.87 1.68 8.07 2.1 ;
        RECT 7.87 2 8.07 2.2 ;
        RECT 7.87 2.1 8.07 2.52 ;
        RECT 7.84 2.42 8.1 2.62 ;
        RECT 7.775 1.155 8.07 1.365 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.57 1.58 4.83 1.78 ;
        RECT 4.7 1.58 4.955 1.78 ;
        RECT 4.855 1.58 5.055 1.78 ;
        RECT 4.955 1.58 5.21 1.78 ;
        RECT 5.11 1.58 5.31 1.78 ;
        RECT 5.21 1.58 5.465 1.78 ;
        RECT 5.365 1.58 5.565 1.78 ;
        RECT 5.465 1.58 5.72 1.78 ;
        RECT 5.59 1.58 5.85 1.78 ;
        RECT 4.57 1.575 5.85 1.785 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 11.04 3.5 ;
        RECT 0.635 2.42 0.895 2.62 ;
        RECT 0.665 2.52 0.865 2.94 ;
        RECT 0.665 2.84 0.865 3.04 ;
        RECT 0.665 2.94 0.865 3.36 ;
        RECT 1.965 2.42 2.225 2.62 ;
        RECT 1.995 2.52 2.195 2.94 ;
        RECT 1.995 2.84 2.195 3.04 ;
        RECT 1.995 2.94 2.195 3.36 ;
        RECT 4.825 2.42 5.085 2.62 ;
        RECT 4.855 2.52 5.055 2.94 ;
        RECT 4.855 2.84 5.055 3.04 ;
        RECT 4.855 2.94 5.055 3.36 ;
        RECT 6 2.42 6.26 2.62 ;
        RECT 6.03 2.52 6.23 2.94 ;
        RECT 6.03 2.84 6.23 3.04 ;
        RECT 6.03 2.94 6.23 3.36 ;
        RECT 9.525 2.42 9.785 2.62 ;
        RECT 9.555 2.52 9.755 2.94 ;
        RECT 9.555 2.84 9.755 3.04 ;
        RECT 9.555 2.94 9.755 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 11.04 0.14 ;
        RECT 0.635 0.74 0.895 0.94 ;
        RECT 0.765 0.74 1.02 0.94 ;
        RECT 0.92 0.74 1.12 0.94 ;
        RECT 1.02 0.74 1.275 0.94 ;
        RECT 1.175 0.32 1.375 0.52 ;
        RECT 1.175 0.42 1.375 0.84 ;
        RECT 1.175 0 1.375 0.42 ;
        RECT 1.145 0.74 1.405 0.94 ;
        RECT 4.855 0.32 5.055 0.52 ;
        RECT 4.855 0.42 5.055 0.84 ;
        RECT 4.855 0 5.055 0.42 ;
        RECT 4.825 0.74 5.085 0.94 ;
        RECT 8.38 0.32 8.58 0.52 ;
        RECT 8.38 0.42 8.58 0.84 ;
        RECT 8.38 0 8.58 0.42 ;
        RECT 8.35 0.74 8.61 0.94 ;
        RECT 9.555 0.32 9.755 0.52 ;
        RECT 9.555 0.42 9.755 0.84 ;
        RECT 9.555 0 9.755 0.42 ;
        RECT 9.525 0.74 9.785 0.94 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.635 1.16 0.895 1.36 ;
      RECT 0.765 1.16 1.02 1.36 ;
      RECT 0.92 1.16 1.12 1.36 ;
      RECT 1.02 1.16 1.275 1.36 ;
      RECT 1.145 1.16 1.405 1.36 ;
      RECT 1.175 1.58 1.375 1.78 ;
      RECT 1.275 1.58 1.685 1.78 ;
      RECT 1.175 1.68 1.375 2.1 ;
      RECT 1.175 2 1.375 2.2 ;
      RECT 1.175 2.1 1.375 2.52 ;
      RECT 1.145 2.42 1.405 2.62 ;
      RECT 1.585 1.58 1.785 1.78 ;
      RECT 1.685 1.58 2.095 1.78 ;
      RECT 1.585 2 1.785 2.2 ;
      RECT 1.685 2 2.095 2.2 ;
      RECT 1.585 2.1 1.785 2.52 ;
      RECT 1.585 2.42 1.785 2.62 ;
      RECT 1.585 2.52 1.785 2.94 ;
      RECT 1.555 2.84 1.815 3.04 ;
      RECT 1.965 0.32 2.225 0.52 ;
      RECT 2.095 0.32 2.35 0.52 ;
      RECT 1.965 0.74 2.225 0.94 ;
      RECT 1.995 0.84 2.195 1.26 ;
      RECT 1.995 1.16 2.195 1.36 ;
      RECT 1.995 1.26 2.195 1.68 ;
      RECT 1.995 1.58 2.195 1.78 ;
      RECT 2.095 1.58 2.35 1.78 ;
      RECT 1.995 2 2.195 2.2 ;
      RECT 2.095 2 2.35 2.2 ;
      RECT 2.25 0.32 2.45 0.52 ;
      RECT 2.35 0.32 2.605 0.52 ;
      RECT 2.22 1.58 2.48 1.78 ;
      RECT 2.35 1.58 2.605 1.78 ;
      RECT 2.25 2 2.45 2.2 ;
      RECT 2.35 2 2.605 2.2 ;
      RECT 2.505 0.32 2.705 0.52 ;
      RECT 2.605 0.32 2.86 0.52 ;
      RECT 2.475 0.74 2.735 0.94 ;
      RECT 2.505 0.84 2.705 1.26 ;
      RECT 2.505 1.16 2.705 1.36 ;
      RECT 2.605 1.16 2.86 1.36 ;
      RECT 2.505 1.58 2.705 1.78 ;
      RECT 2.605 1.58 2.86 1.78 ;
      RECT 2.505 2 2.705 2.2 ;
      RECT 2.505 2.1 2.705 2.52 ;
      RECT 2.505 2.42 2.705 2.62 ;
      RECT 2.605 2.42 2.86 2.62 ;
      RECT 2.76 0.32 2.96 0.52 ;
      RECT 2.86 0.32 3.115 0.52 ;
      RECT 2.76 1.16 2.96 1.36 ;
      RECT 2.86 1.16 3.115 1.36 ;
      RECT 2.76 1.58 2.96 1.78 ;
      RECT 2.86 1.58 3.115 1.78 ;
      RECT 2.76 2.42 2.96 2.62 ;
      RECT 2.86 2.42 3.115 2.62 ;
      RECT 3.015 0.32 3.215 0.52 ;
      RECT 3.015 0.42 3.215 0.84 ;
      RECT 2.985 0.74 3.245 0.94 ;
      RECT 3.015 1.16 3.215 1.36 ;
      RECT 3.115 1.16 3.37 1.36 ;
      RECT 3.015 1.58 3.215 1.78 ;
      RECT 3.115 1.58 3.37 1.78 ;
      RECT 2.985 2.42 3.245 2.62 ;
      RECT 3.015 2.52 3.215 2.94 ;
      RECT 3.015 2.84 3.215 3.04 ;
      RECT 3.115 2.84 3.37 3.04 ;
      RECT 3.27 1.16 3.47 1.36 ;
      RECT 3.37 1.16 3.625 1.36 ;
      RECT 3.27 1.58 3.47 1.78 ;
      RECT 3.37 1.58 3.625 1.78 ;
      RECT 3.27 2.84 3.47 3.04 ;
      RECT 3.37 2.84 3.625 3.04 ;
      RECT 3.525 1.16 3.725 1.36 ;
      RECT 3.625 1.16 3.88 1.36 ;
      RECT 3.525 1.58 3.725 1.78 ;
      RECT 3.625 1.58 3.88 1.78 ;
      RECT 3.495 2.42 3.755 2.62 ;
      RECT 3.625 2.42 3.88 2.62 ;
      RECT 3.525 2.84 3.725 3.04 ;
      RECT 3.625 2.84 3.88 3.04 ;
      RECT 3.78 1.16 3.98 1.36 ;
      RECT 3.88 1.16 4.29 1.36 ;
      RECT 3.75 1.58 4.01 1.78 ;
      RECT 3.78 2 3.98 2.2 ;
      RECT 3.88 2 4.29 2.2 ;
      RECT 3.78 2.1 3.98 2.52 ;
      RECT 3.78 2.42 3.98 2.62 ;
      RECT 3.78 2.84 3.98 3.04 ;
      RECT 3.88 2.84 4.29 3.04 ;
      RECT 4.19 1.16 4.39 1.36 ;
      RECT 4.19 1.26 4.39 1.68 ;
      RECT 4.19 1.58 4.39 1.78 ;
      RECT 4.19 1.68 4.39 2.1 ;
      RECT 4.19 2 4.39 2.2 ;
      RECT 4.29 2 4.7 2.2 ;
      RECT 4.16 2.42 4.42 2.62 ;
      RECT 4.19 2.52 4.39 2.94 ;
      RECT 4.19 2.84 4.39 3.04 ;
      RECT 4.6 2 4.8 2.2 ;
      RECT 4.7 2 4.955 2.2 ;
      RECT 4.855 2 5.055 2.2 ;
      RECT 4.955 2 5.21 2.2 ;
      RECT 5.08 1.16 5.34 1.36 ;
      RECT 5.21 1.16 5.465 1.36 ;
      RECT 5.11 2 5.31 2.2 ;
      RECT 5.21 2 5.465 2.2 ;
      RECT 5.365 1.16 5.565 1.36 ;
      RECT 5.465 1.16 5.72 1.36 ;
      RECT 5.365 2 5.565 2.2 ;
      RECT 5.465 2 5.72 2.2 ;
      RECT 5.365 2.1 5.565 2.52 ;
      RECT 5.335 2.42 5.595 2.62 ;
      RECT 5.62 0.32 5.82 0.52 ;
      RECT 5.72 0.32 6.13 0.52 ;
      RECT 5.62 0.42 5.82 0.84 ;
      RECT 5.62 0.74 5.82 0.94 ;
      RECT 5.62 0.84 5.82 1.26 ;
      RECT 5.62 1.16 5.82 1.36 ;
      RECT 5.62 2 5.82 2.2 ;
      RECT 5.72 2 6.13 2.2 ;
      RECT 6.03 0.32 6.23 0.52 ;
      RECT 6.13 0.32 6.54 0.52 ;
      RECT 6 0.74 6.26 0.94 ;
      RECT 6.03 0.84 6.23 1.26 ;
      RECT 6.03 1.16 6.23 1.36 ;
      RECT 6.03 1.26 6.23 1.68 ;
      RECT 6.03 1.58 6.23 1.78 ;
      RECT 6.13 1.58 6.54 1.78 ;
      RECT 6.03 1.68 6.23 2.1 ;
      RECT 6.03 2 6.23 2.2 ;
      RECT 6.13 2 6.54 2.2 ;
      RECT 6.44 0.32 6.64 0.52 ;
      RECT 6.44 0.42 6.64 0.84 ;
      RECT 6.44 0.74 6.64 0.94 ;
      RECT 6.44 0.84 6.64 1.26 ;
      RECT 6.44 1.16 6.64 1.36 ;
      RECT 6.54 1.16 6.95 1.36 ;
      RECT 6.41 1.58 6.67 1.78 ;
      RECT 6.44 1.68 6.64 2.1 ;
      RECT 6.44 2 6.64 2.2 ;
      RECT 6.44 2.1 6.64 2.52 ;
      RECT 6.44 2.42 6.64 2.62 ;
      RECT 6.54 2.42 6.95 2.62 ;
      RECT 6.85 1.16 7.05 1.36 ;
      RECT 6.85 1.26 7.05 1.68 ;
      RECT 6.85 1.58 7.05 1.78 ;
      RECT 6.95 1.58 7.205 1.78 ;
      RECT 6.85 2.42 7.05 2.62 ;
      RECT 6.85 2.52 7.05 2.94 ;
      RECT 6.85 2.84 7.05 3.04 ;
      RECT 6.95 2.84 7.205 3.04 ;
      RECT 7.105 1.58 7.305 1.78 ;
      RECT 7.205 1.58 7.46 1.78 ;
      RECT 7.105 2.84 7.305 3.04 ;
      RECT 7.205 2.84 7.46 3.04 ;
      RECT 7.33 0.74 7.59 0.94 ;
      RECT 7.36 0.84 7.56 1.26 ;
      RECT 7.36 1.16 7.56 1.36 ;
      RECT 7.36 1.26 7.56 1.68 ;
      RECT 7.36 1.58 7.56 1.78 ;
      RECT 7.36 1.68 7.56 2.1 ;
      RECT 7.36 2 7.56 2.2 ;
      RECT 7.36 2.1 7.56 2.52 ;
      RECT 7.33 2.42 7.59 2.62 ;
      RECT 7.36 2.84 7.56 3.04 ;
      RECT 7.46 2.84 7.715 3.04 ;
      RECT 7.615 2.84 7.815 3.04 ;
      RECT 7.715 2.84 7.97 3.04 ;
      RECT 7.87 2.84 8.07 3.04 ;
      RECT 7.97 2.84 8.225 3.04 ;
      RECT 8.125 2.84 8.325 3.04 ;
      RECT 8.225 2.84 8.48 3.04 ;
      RECT 8.35 1.58 8.61 1.78 ;
      RECT 8.38 1.68 8.58 2.1 ;
      RECT 8.38 2 8.58 2.2 ;
      RECT 8.38 2.1 8.58 2.52 ;
      RECT 8.38 2.42 8.58 2.62 ;
      RECT 8.38 2.52 8.58 2.94 ;
      RECT 8.38 2.84 8.58 3.04 ;
      RECT 8.86 0.32 9.12 0.52 ;
      RECT 8.89 0.42 9.09 0.84 ;
      RECT 8.86 0.74 9.12 0.94 ;
      RECT 8.89 2 9.09 2.2 ;
      RECT 8.99 2 9.4 2.2 ;
      RECT 8.89 2.1 9.09 2.52 ;
      RECT 8.86 2.42 9.12 2.62 ;
      RECT 9.3 1.58 9.5 1.78 ;
      RECT 9.4 1.58 9.655 1.78 ;
      RECT 9.3 1.68 9.5 2.1 ;
      RECT 9.3 2 9.5 2.2 ;
      RECT 9.555 1.58 9.755 1.78 ;
      RECT 9.655 1.58 9.91 1.78 ;
      RECT 9.78 1.58 10.04 1.78 ;
      RECT 10.19 0.74 10.45 0.94 ;
      RECT 10.22 0.84 10.42 1.26 ;
      RECT 10.22 1.16 10.42 1.36 ;
      RECT 10.22 1.26 10.42 1.68 ;
      RECT 10.22 1.58 10.42 1.78 ;
      RECT 10.22 1.68 10.42 2.1 ;
      RECT 10.22 2 10.42 2.2 ;
      RECT 10.22 2.1 10.42 2.52 ;
      RECT 10.19 2.42 10.45 2.62 ;
      RECT 10.22 2.52 10.42 2.94 ;
      RECT 10.19 2.84 10.45 3.04 ;
  END
END tgffr_x1

MACRO tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 1.44 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.44 0.14 ;
        RECT 0.615 0 0.825 0.465 ;
    END
  END VSS
END tap

MACRO fill1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill1 0 0 ;
  SIZE 0.48 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 0.48 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 0.48 0.14 ;
    END
  END VSS
END fill1

MACRO fill2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill2 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 0.96 3.5 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 0.96 0.14 ;
    END
  END VSS
END fill2

END LIBRARY
