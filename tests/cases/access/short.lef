VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# A damaged library for tests/test_access.py: the grid as views/lef.py states it.
#   make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
#   make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

SITE lf_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END lf_core

# Y: one landing over two Metal2 tracks (2 points); A: one landing (1 point);
# B: a landing 5 nm short of the Via1's Metal1 enclosure (0 points)
MACRO case_one
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SITE lf_core ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.14 0.32 1.34 2.86 ;
        RECT 0.575 0.735 1.345 0.945 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.385 1.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 2.415 0.385 2.625 ;
    END
  END B
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.14 1.92 0.14 ;
    END
  END VSS
END case_one

# Y as in case_one, with the cell's own Metal2 (OBS) Mn.b short of the second point's landing
MACRO case_m2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.36 ;
  SITE lf_core ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.14 0.32 1.34 2.86 ;
        RECT 0.575 0.735 1.345 0.945 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.1 2.0 0.3 2.5 ;
    LAYER Metal2 ;
      RECT 1.5 0.5 1.7 1.5 ;
  END
END case_m2

END LIBRARY
