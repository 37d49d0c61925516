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
  SIZE 8.64 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.205 0.74 4.465 0.94 ;
        RECT 4.235 0.84 4.435 1.26 ;
        RECT 4.235 1.16 4.435 1.36 ;
        RECT 4.235 1.26 4.435 1.68 ;
        RECT 4.235 1.58 4.435 1.78 ;
        RECT 4.235 1.68 4.435 2.1 ;
        RECT 4.235 2 4.435 2.2 ;
        RECT 4.335 2 4.59 2.2 ;
        RECT 4.49 2 4.69 2.2 ;
        RECT 4.59 2 4.845 2.2 ;
        RECT 4.745 2 4.945 2.2 ;
        RECT 4.845 2 5.255 2.2 ;
        RECT 5.155 2 5.355 2.2 ;
        RECT 5.255 2 5.51 2.2 ;
        RECT 5.41 2 5.61 2.2 ;
        RECT 5.51 2 5.92 2.2 ;
        RECT 5.79 2 6.05 2.2 ;
        RECT 5.82 2.1 6.02 2.52 ;
        RECT 5.82 2.42 6.02 2.62 ;
        RECT 5.82 2.52 6.02 2.94 ;
        RECT 5.82 2.84 6.02 3.04 ;
        RECT 5.92 2.84 6.33 3.04 ;
        RECT 6.23 2.84 6.43 3.04 ;
        RECT 6.33 2.84 6.585 3.04 ;
        RECT 6.485 2.84 6.685 3.04 ;
        RECT 6.585 2.84 6.84 3.04 ;
        RECT 6.74 2.84 6.94 3.04 ;
        RECT 6.84 2.84 7.095 3.04 ;
        RECT 6.995 2.84 7.195 3.04 ;
        RECT 7.095 2.84 7.35 3.04 ;
        RECT 7.22 2.42 7.48 2.62 ;
        RECT 7.25 2.52 7.45 2.94 ;
        RECT 7.25 2.84 7.45 3.04 ;
        RECT 4.235 1.155 4.705 1.365 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.24 1.16 8.5 1.36 ;
        RECT 8.27 1.26 8.47 1.68 ;
        RECT 8.27 1.58 8.47 1.78 ;
        RECT 8.24 1.155 8.545 1.365 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.145 2 1.405 2.2 ;
        RECT 1.175 2.1 1.375 2.52 ;
        RECT 1.145 2.42 1.405 2.62 ;
        RECT 1.175 2.52 1.375 2.94 ;
        RECT 1.175 2.84 1.375 3.04 ;
        RECT 1.275 2.84 1.53 3.04 ;
        RECT 1.43 2.84 1.63 3.04 ;
        RECT 1.53 2.84 1.785 3.04 ;
        RECT 1.685 2.84 1.885 3.04 ;
        RECT 1.785 2.84 2.04 3.04 ;
        RECT 1.94 2.84 2.14 3.04 ;
        RECT 2.04 2.84 2.295 3.04 ;
        RECT 2.165 2.42 2.425 2.62 ;
        RECT 2.195 2.52 2.395 2.94 ;
        RECT 2.195 2.84 2.395 3.04 ;
        RECT 1.055 1.995 1.405 2.205 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 8.64 3.5 ;
        RECT 0.635 2.42 0.895 2.62 ;
        RECT 0.665 2.52 0.865 2.94 ;
        RECT 0.665 2.84 0.865 3.04 ;
        RECT 0.665 2.94 0.865 3.36 ;
        RECT 5.38 2.42 5.64 2.62 ;
        RECT 5.41 2.52 5.61 2.94 ;
        RECT 5.41 2.84 5.61 3.04 ;
        RECT 5.41 2.94 5.61 3.36 ;
        RECT 7.73 2.42 7.99 2.62 ;
        RECT 7.76 2.52 7.96 2.94 ;
        RECT 7.76 2.84 7.96 3.04 ;
        RECT 7.76 2.94 7.96 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 8.64 0.14 ;
        RECT 0.665 0.32 0.865 0.52 ;
        RECT 0.665 0.42 0.865 0.84 ;
        RECT 0.665 0 0.865 0.42 ;
        RECT 0.635 0.74 0.895 0.94 ;
        RECT 3.215 0.32 3.415 0.52 ;
        RECT 3.215 0.42 3.415 0.84 ;
        RECT 3.215 0 3.415 0.42 ;
        RECT 3.185 0.74 3.445 0.94 ;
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
      RECT 0.125 2 0.385 2.2 ;
      RECT 0.155 2.1 0.355 2.52 ;
      RECT 0.125 2.42 0.385 2.62 ;
      RECT 0.41 1.58 0.61 1.78 ;
      RECT 0.51 1.58 0.765 1.78 ;
      RECT 0.635 1.16 0.895 1.36 ;
      RECT 0.765 1.16 1.02 1.36 ;
      RECT 0.665 1.58 0.865 1.78 ;
      RECT 0.765 1.58 1.02 1.78 ;
      RECT 0.92 1.16 1.12 1.36 ;
      RECT 1.02 1.16 1.275 1.36 ;
      RECT 0.92 1.58 1.12 1.78 ;
      RECT 1.02 1.58 1.275 1.78 ;
      RECT 1.175 1.16 1.375 1.36 ;
      RECT 1.275 1.16 1.53 1.36 ;
      RECT 1.175 1.58 1.375 1.78 ;
      RECT 1.275 1.58 1.53 1.78 ;
      RECT 1.43 1.16 1.63 1.36 ;
      RECT 1.53 1.16 1.785 1.36 ;
      RECT 1.43 1.58 1.63 1.78 ;
      RECT 1.53 1.58 1.785 1.78 ;
      RECT 1.685 1.16 1.885 1.36 ;
      RECT 1.785 1.16 2.04 1.36 ;
      RECT 1.685 1.58 1.885 1.78 ;
      RECT 1.785 1.58 2.04 1.78 ;
      RECT 1.655 2 1.915 2.2 ;
      RECT 1.785 2 2.04 2.2 ;
      RECT 1.685 2.1 1.885 2.52 ;
      RECT 1.655 2.42 1.915 2.62 ;
      RECT 1.94 1.16 2.14 1.36 ;
      RECT 2.04 1.16 2.295 1.36 ;
      RECT 1.94 1.58 2.14 1.78 ;
      RECT 2.04 1.58 2.295 1.78 ;
      RECT 1.94 2 2.14 2.2 ;
      RECT 2.04 2 2.295 2.2 ;
      RECT 2.195 1.16 2.395 1.36 ;
      RECT 2.295 1.16 2.55 1.36 ;
      RECT 2.195 1.58 2.395 1.78 ;
      RECT 2.295 1.58 2.55 1.78 ;
      RECT 2.195 2 2.395 2.2 ;
      RECT 2.295 2 2.55 2.2 ;
      RECT 2.45 1.16 2.65 1.36 ;
      RECT 2.55 1.16 2.805 1.36 ;
      RECT 2.45 1.58 2.65 1.78 ;
      RECT 2.55 1.58 2.805 1.78 ;
      RECT 2.45 2 2.65 2.2 ;
      RECT 2.55 2 2.805 2.2 ;
      RECT 2.675 0.74 2.935 0.94 ;
      RECT 2.705 0.84 2.905 1.26 ;
      RECT 2.705 1.16 2.905 1.36 ;
      RECT 2.805 1.16 3.06 1.36 ;
      RECT 2.675 1.58 2.935 1.78 ;
      RECT 2.705 2 2.905 2.2 ;
      RECT 2.805 2 3.06 2.2 ;
      RECT 2.705 2.1 2.905 2.52 ;
      RECT 2.675 2.42 2.935 2.62 ;
      RECT 2.96 1.16 3.16 1.36 ;
      RECT 3.06 1.16 3.315 1.36 ;
      RECT 2.96 2 3.16 2.2 ;
      RECT 3.06 2 3.315 2.2 ;
      RECT 3.215 1.16 3.415 1.36 ;
      RECT 3.215 1.26 3.415 1.68 ;
      RECT 3.215 1.58 3.415 1.78 ;
      RECT 3.215 1.68 3.415 2.1 ;
      RECT 3.215 2 3.415 2.2 ;
      RECT 3.725 0.32 3.925 0.52 ;
      RECT 3.825 0.32 4.08 0.52 ;
      RECT 3.725 0.42 3.925 0.84 ;
      RECT 3.695 0.74 3.955 0.94 ;
      RECT 3.98 0.32 4.18 0.52 ;
      RECT 4.08 0.32 4.335 0.52 ;
      RECT 4.235 0.32 4.435 0.52 ;
      RECT 4.335 0.32 4.59 0.52 ;
      RECT 4.49 0.32 4.69 0.52 ;
      RECT 4.59 0.32 4.845 0.52 ;
      RECT 4.745 0.32 4.945 0.52 ;
      RECT 4.745 0.42 4.945 0.84 ;
      RECT 4.715 0.74 4.975 0.94 ;
      RECT 4.715 1.58 4.975 1.78 ;
      RECT 4.845 1.58 5.255 1.78 ;
      RECT 5.155 1.58 5.355 1.78 ;
      RECT 5.255 1.58 5.51 1.78 ;
      RECT 5.41 0.32 5.61 0.52 ;
      RECT 5.51 0.32 5.92 0.52 ;
      RECT 5.41 0.42 5.61 0.84 ;
      RECT 5.41 0.74 5.61 0.94 ;
      RECT 5.41 0.84 5.61 1.26 ;
      RECT 5.38 1.16 5.64 1.36 ;
      RECT 5.41 1.58 5.61 1.78 ;
      RECT 5.51 1.58 5.92 1.78 ;
      RECT 5.82 0.32 6.02 0.52 ;
      RECT 5.92 0.32 6.33 0.52 ;
      RECT 5.82 1.58 6.02 1.78 ;
      RECT 5.92 1.58 6.33 1.78 ;
      RECT 6.23 0.32 6.43 0.52 ;
      RECT 6.33 0.32 6.585 0.52 ;
      RECT 6.23 1.16 6.43 1.36 ;
      RECT 6.33 1.16 6.585 1.36 ;
      RECT 6.23 1.26 6.43 1.68 ;
      RECT 6.23 1.58 6.43 1.78 ;
      RECT 6.2 2.42 6.46 2.62 ;
      RECT 6.33 2.42 6.585 2.62 ;
      RECT 6.485 0.32 6.685 0.52 ;
      RECT 6.585 0.32 6.84 0.52 ;
      RECT 6.485 1.16 6.685 1.36 ;
      RECT 6.585 1.16 6.84 1.36 ;
      RECT 6.485 2.42 6.685 2.62 ;
      RECT 6.585 2.42 6.84 2.62 ;
      RECT 6.74 0.32 6.94 0.52 ;
      RECT 6.74 0.42 6.94 0.84 ;
      RECT 6.71 0.74 6.97 0.94 ;
      RECT 6.74 1.16 6.94 1.36 ;
      RECT 6.84 1.16 7.095 1.36 ;
      RECT 6.74 2 6.94 2.2 ;
      RECT 6.84 2 7.095 2.2 ;
      RECT 6.74 2.1 6.94 2.52 ;
      RECT 6.74 2.42 6.94 2.62 ;
      RECT 6.995 1.16 7.195 1.36 ;
      RECT 7.095 1.16 7.35 1.36 ;
      RECT 6.995 2 7.195 2.2 ;
      RECT 7.095 2 7.35 2.2 ;
      RECT 7.25 0.32 7.45 0.52 ;
      RECT 7.35 0.32 7.605 0.52 ;
      RECT 7.25 0.42 7.45 0.84 ;
      RECT 7.22 0.74 7.48 0.94 ;
      RECT 7.25 0.84 7.45 1.26 ;
      RECT 7.25 1.16 7.45 1.36 ;
      RECT 7.22 1.58 7.48 1.78 ;
      RECT 7.35 1.58 7.605 1.78 ;
      RECT 7.25 1.68 7.45 2.1 ;
      RECT 7.25 2 7.45 2.2 ;
      RECT 7.505 0.32 7.705 0.52 ;
      RECT 7.605 0.32 7.86 0.52 ;
      RECT 7.505 1.58 7.705 1.78 ;
      RECT 7.605 1.58 7.86 1.78 ;
      RECT 7.76 0.32 7.96 0.52 ;
      RECT 7.86 0.32 8.115 0.52 ;
      RECT 7.73 0.74 7.99 0.94 ;
      RECT 7.76 0.84 7.96 1.26 ;
      RECT 7.76 1.16 7.96 1.36 ;
      RECT 7.76 1.26 7.96 1.68 ;
      RECT 7.76 1.58 7.96 1.78 ;
      RECT 8.015 0.32 8.215 0.52 ;
      RECT 8.115 0.32 8.37 0.52 ;
      RECT 8.27 0.32 8.47 0.52 ;
      RECT 8.27 0.42 8.47 0.84 ;
      RECT 8.24 0.74 8.5 0.94 ;
  END
END tspc15_x1

MACRO lrff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lrff_x1 0 0 ;
  SIZE 9.6 BY 3.36 ;
  SYMMETRY X Y ;
  SITE lf_core ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.795 0.74 9.055 0.94 ;
        RECT 8.925 0.74 9.18 0.94 ;
        RECT 8.825 0.84 9.025 1.26 ;
        RECT 8.825 1.16 9.025 1.36 ;
        RECT 8.825 1.26 9.025 1.68 ;
        RECT 8.825 1.58 9.025 1.78 ;
        RECT 8.825 1.68 9.025 2.1 ;
        RECT 8.825 2 9.025 2.2 ;
        RECT 8.825 2.1 9.025 2.52 ;
        RECT 8.795 2.42 9.055 2.62 ;
        RECT 9.08 0.74 9.28 0.94 ;
        RECT 8.795 0.735 9.505 0.945 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.195 0.74 2.395 0.94 ;
        RECT 2.195 0.84 2.395 1.26 ;
        RECT 2.165 1.16 2.425 1.36 ;
        RECT 2.015 1.155 2.425 1.365 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.145 2.42 1.405 2.62 ;
        RECT 1.175 2.52 1.375 2.94 ;
        RECT 1.175 2.84 1.375 3.04 ;
        RECT 1.275 2.84 1.53 3.04 ;
        RECT 1.43 2.84 1.63 3.04 ;
        RECT 1.53 2.84 1.785 3.04 ;
        RECT 1.685 2.84 1.885 3.04 ;
        RECT 1.785 2.84 2.04 3.04 ;
        RECT 1.94 2.84 2.14 3.04 ;
        RECT 2.04 2.84 2.295 3.04 ;
        RECT 2.165 2.42 2.425 2.62 ;
        RECT 2.195 2.52 2.395 2.94 ;
        RECT 2.195 2.84 2.395 3.04 ;
        RECT 2.295 2.84 2.55 3.04 ;
        RECT 2.45 2.84 2.65 3.04 ;
        RECT 2.55 2.84 2.805 3.04 ;
        RECT 2.705 2.84 2.905 3.04 ;
        RECT 2.805 2.84 3.06 3.04 ;
        RECT 2.96 2.84 3.16 3.04 ;
        RECT 3.06 2.84 3.315 3.04 ;
        RECT 3.215 2.84 3.415 3.04 ;
        RECT 3.315 2.84 3.57 3.04 ;
        RECT 3.47 2.42 3.67 2.62 ;
        RECT 3.47 2.52 3.67 2.94 ;
        RECT 3.47 2.84 3.67 3.04 ;
        RECT 3.455 2.415 3.745 2.625 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.22 9.6 3.5 ;
        RECT 0.635 2.42 0.895 2.62 ;
        RECT 0.665 2.52 0.865 2.94 ;
        RECT 0.665 2.84 0.865 3.04 ;
        RECT 0.665 2.94 0.865 3.36 ;
        RECT 4.715 2.42 4.975 2.62 ;
        RECT 4.745 2.52 4.945 2.94 ;
        RECT 4.745 2.84 4.945 3.04 ;
        RECT 4.745 2.94 4.945 3.36 ;
        RECT 6.755 2.42 7.015 2.62 ;
        RECT 6.785 2.52 6.985 2.94 ;
        RECT 6.785 2.84 6.985 3.04 ;
        RECT 6.785 2.94 6.985 3.36 ;
        RECT 8.285 2.42 8.545 2.62 ;
        RECT 8.315 2.52 8.515 2.94 ;
        RECT 8.315 2.84 8.515 3.04 ;
        RECT 8.315 2.94 8.515 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 9.6 0.14 ;
        RECT 0.665 0.32 0.865 0.52 ;
        RECT 0.665 0.42 0.865 0.84 ;
        RECT 0.665 0 0.865 0.42 ;
        RECT 0.635 0.74 0.895 0.94 ;
        RECT 3.215 0.32 3.415 0.52 ;
        RECT 3.215 0.42 3.415 0.84 ;
        RECT 3.215 0 3.415 0.42 ;
        RECT 3.185 0.74 3.445 0.94 ;
        RECT 6.245 0.74 6.505 0.94 ;
        RECT 6.375 0.74 6.63 0.94 ;
        RECT 6.53 0.74 6.73 0.94 ;
        RECT 6.63 0.74 6.885 0.94 ;
        RECT 6.785 0.32 6.985 0.52 ;
        RECT 6.785 0.42 6.985 0.84 ;
        RECT 6.785 0 6.985 0.42 ;
        RECT 6.755 0.74 7.015 0.94 ;
        RECT 8.315 0.32 8.515 0.52 ;
        RECT 8.315 0.42 8.515 0.84 ;
        RECT 8.315 0 8.515 0.42 ;
        RECT 8.285 0.74 8.545 0.94 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.74 0.385 0.94 ;
      RECT 0.155 0.84 0.355 1.26 ;
      RECT 0.155 1.16 0.355 1.36 ;
      RECT 0.155 1.26 0.355 1.68 ;
      RECT 0.155 1.58 0.355 1.78 ;
      RECT 0.155 1.68 0.355 2.1 ;
      RECT 0.125 2 0.385 2.2 ;
      RECT 0.255 2 0.51 2.2 ;
      RECT 0.155 2.1 0.355 2.52 ;
      RECT 0.125 2.42 0.385 2.62 ;
      RECT 0.41 2 0.61 2.2 ;
      RECT 0.51 2 0.765 2.2 ;
      RECT 0.635 1.16 0.895 1.36 ;
      RECT 0.765 1.16 1.02 1.36 ;
      RECT 0.665 2 0.865 2.2 ;
      RECT 0.765 2 1.02 2.2 ;
      RECT 0.92 1.16 1.12 1.36 ;
      RECT 1.02 1.16 1.275 1.36 ;
      RECT 0.92 2 1.12 2.2 ;
      RECT 1.02 2 1.275 2.2 ;
      RECT 1.175 0.32 1.375 0.52 ;
      RECT 1.275 0.32 1.53 0.52 ;
      RECT 1.175 0.42 1.375 0.84 ;
      RECT 1.175 0.74 1.375 0.94 ;
      RECT 1.175 0.84 1.375 1.26 ;
      RECT 1.175 1.16 1.375 1.36 ;
      RECT 1.175 1.58 1.375 1.78 ;
      RECT 1.275 1.58 1.53 1.78 ;
      RECT 1.175 1.68 1.375 2.1 ;
      RECT 1.175 2 1.375 2.2 ;
      RECT 1.43 0.32 1.63 0.52 ;
      RECT 1.53 0.32 1.785 0.52 ;
      RECT 1.43 1.58 1.63 1.78 ;
      RECT 1.53 1.58 1.785 1.78 ;
      RECT 1.685 0.32 1.885 0.52 ;
      RECT 1.785 0.32 2.04 0.52 ;
      RECT 1.685 1.58 1.885 1.78 ;
      RECT 1.785 1.58 2.04 1.78 ;
      RECT 1.655 2 1.915 2.2 ;
      RECT 1.785 2 2.04 2.2 ;
      RECT 1.685 2.1 1.885 2.52 ;
      RECT 1.655 2.42 1.915 2.62 ;
      RECT 1.94 0.32 2.14 0.52 ;
      RECT 2.04 0.32 2.295 0.52 ;
      RECT 1.94 1.58 2.14 1.78 ;
      RECT 2.04 1.58 2.295 1.78 ;
      RECT 1.94 2 2.14 2.2 ;
      RECT 2.04 2 2.295 2.2 ;
      RECT 2.195 0.32 2.395 0.52 ;
      RECT 2.295 0.32 2.55 0.52 ;
      RECT 2.195 1.58 2.395 1.78 ;
      RECT 2.295 1.58 2.55 1.78 ;
      RECT 2.195 2 2.395 2.2 ;
      RECT 2.295 2 2.55 2.2 ;
      RECT 2.45 0.32 2.65 0.52 ;
      RECT 2.55 0.32 2.805 0.52 ;
      RECT 2.45 1.58 2.65 1.78 ;
      RECT 2.55 1.58 2.805 1.78 ;
      RECT 2.45 2 2.65 2.2 ;
      RECT 2.55 2 2.805 2.2 ;
      RECT 2.705 0.32 2.905 0.52 ;
      RECT 2.705 0.42 2.905 0.84 ;
      RECT 2.675 0.74 2.935 0.94 ;
      RECT 2.705 0.84 2.905 1.26 ;
      RECT 2.705 1.16 2.905 1.36 ;
      RECT 2.805 1.16 3.06 1.36 ;
      RECT 2.675 1.58 2.935 1.78 ;
      RECT 2.705 2 2.905 2.2 ;
      RECT 2.805 2 3.06 2.2 ;
      RECT 2.705 2.1 2.905 2.52 ;
      RECT 2.675 2.42 2.935 2.62 ;
      RECT 2.96 1.16 3.16 1.36 ;
      RECT 3.06 1.16 3.315 1.36 ;
      RECT 2.96 2 3.16 2.2 ;
      RECT 3.06 2 3.315 2.2 ;
      RECT 3.215 1.16 3.415 1.36 ;
      RECT 3.215 1.26 3.415 1.68 ;
      RECT 3.215 1.58 3.415 1.78 ;
      RECT 3.215 1.68 3.415 2.1 ;
      RECT 3.215 2 3.415 2.2 ;
      RECT 3.695 0.74 3.955 0.94 ;
      RECT 3.725 0.84 3.925 1.26 ;
      RECT 3.725 1.16 3.925 1.36 ;
      RECT 4.205 0.74 4.465 0.94 ;
      RECT 4.235 0.84 4.435 1.26 ;
      RECT 4.235 1.16 4.435 1.36 ;
      RECT 4.235 1.26 4.435 1.68 ;
      RECT 4.235 1.58 4.435 1.78 ;
      RECT 4.235 1.68 4.435 2.1 ;
      RECT 4.235 2 4.435 2.2 ;
      RECT 4.335 2 4.59 2.2 ;
      RECT 4.49 2 4.69 2.2 ;
      RECT 4.59 2 4.845 2.2 ;
      RECT 4.745 0.74 4.945 0.94 ;
      RECT 4.845 0.74 5.1 0.94 ;
      RECT 4.745 0.84 4.945 1.26 ;
      RECT 4.715 1.16 4.975 1.36 ;
      RECT 4.745 2 4.945 2.2 ;
      RECT 4.845 2 5.1 2.2 ;
      RECT 5 0.74 5.2 0.94 ;
      RECT 5.1 0.74 5.355 0.94 ;
      RECT 5 2 5.2 2.2 ;
      RECT 5.1 2 5.355 2.2 ;
      RECT 5.225 0.74 5.485 0.94 ;
      RECT 5.255 2 5.455 2.2 ;
      RECT 5.255 2.1 5.455 2.52 ;
      RECT 5.255 2.42 5.455 2.62 ;
      RECT 5.255 2.52 5.455 2.94 ;
      RECT 5.255 2.84 5.455 3.04 ;
      RECT 5.355 2.84 5.61 3.04 ;
      RECT 5.51 2.84 5.71 3.04 ;
      RECT 5.61 2.84 5.865 3.04 ;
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
      RECT 5.735 2.84 5.995 3.04 ;
      RECT 5.865 2.84 6.12 3.04 ;
      RECT 6.02 1.58 6.22 1.78 ;
      RECT 6.12 1.58 6.375 1.78 ;
      RECT 6.02 2.84 6.22 3.04 ;
      RECT 6.12 2.84 6.375 3.04 ;
      RECT 6.245 1.16 6.505 1.36 ;
      RECT 6.375 1.16 6.63 1.36 ;
      RECT 6.275 1.58 6.475 1.78 ;
      RECT 6.375 1.58 6.63 1.78 ;
      RECT 6.275 2 6.475 2.2 ;
      RECT 6.375 2 6.63 2.2 ;
      RECT 6.275 2.1 6.475 2.52 ;
      RECT 6.275 2.42 6.475 2.62 ;
      RECT 6.275 2.52 6.475 2.94 ;
      RECT 6.275 2.84 6.475 3.04 ;
      RECT 6.53 1.16 6.73 1.36 ;
      RECT 6.63 1.16 6.885 1.36 ;
      RECT 6.53 1.58 6.73 1.78 ;
      RECT 6.63 1.58 6.885 1.78 ;
      RECT 6.53 2 6.73 2.2 ;
      RECT 6.63 2 6.885 2.2 ;
      RECT 6.785 1.16 6.985 1.36 ;
      RECT 6.885 1.16 7.14 1.36 ;
      RECT 6.785 1.58 6.985 1.78 ;
      RECT 6.885 1.58 7.14 1.78 ;
      RECT 6.785 2 6.985 2.2 ;
      RECT 6.885 2 7.14 2.2 ;
      RECT 7.04 1.16 7.24 1.36 ;
      RECT 7.14 1.16 7.395 1.36 ;
      RECT 7.01 1.58 7.27 1.78 ;
      RECT 7.14 1.58 7.395 1.78 ;
      RECT 7.04 2 7.24 2.2 ;
      RECT 7.14 2 7.395 2.2 ;
      RECT 7.265 0.74 7.525 0.94 ;
      RECT 7.295 0.84 7.495 1.26 ;
      RECT 7.295 1.16 7.495 1.36 ;
      RECT 7.295 1.58 7.495 1.78 ;
      RECT 7.395 1.58 7.65 1.78 ;
      RECT 7.295 2 7.495 2.2 ;
      RECT 7.295 2.1 7.495 2.52 ;
      RECT 7.295 2.42 7.495 2.62 ;
      RECT 7.395 2.42 7.65 2.62 ;
      RECT 7.52 1.58 7.78 1.78 ;
      RECT 7.65 1.58 7.905 1.78 ;
      RECT 7.55 2.42 7.75 2.62 ;
      RECT 7.65 2.42 7.905 2.62 ;
      RECT 7.805 1.58 8.005 1.78 ;
      RECT 7.805 1.68 8.005 2.1 ;
      RECT 7.805 2 8.005 2.2 ;
      RECT 7.905 2 8.16 2.2 ;
      RECT 7.775 2.42 8.035 2.62 ;
      RECT 8.06 2 8.26 2.2 ;
      RECT 8.16 2 8.415 2.2 ;
      RECT 8.285 2 8.545 2.2 ;
  END
END lrff_x1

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
