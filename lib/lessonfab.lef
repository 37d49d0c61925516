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
