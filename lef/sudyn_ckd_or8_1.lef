VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_ckd_or8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_ckd_or8_1 0 0 ;
  SIZE 6.24 BY 7.56 ;
  SYMMETRY X ;
  SITE sudyn_dh ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.915 3.02 5.165 3.38 ;
        RECT 5.425 0.4 5.675 0.76 ;
        RECT 4.01 1.94 5.695 2.15 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.965 3.625 2.175 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 5.565 2.18 5.775 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.26 5.955 3.025 6.165 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.095 2.18 1.305 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.26 1.485 3.025 1.695 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.77 1.095 3.505 1.305 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.28 1.485 3.985 1.695 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.925 1.095 4.465 1.305 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.57 1.485 5 1.695 ;
    END
  END A7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 1.63 3.02 1.79 3.78 ;
        RECT 3.16 3.02 3.32 3.78 ;
        RECT 4.45 3.02 4.61 3.78 ;
        RECT 5.47 3.02 5.63 3.78 ;
        RECT 1.63 3.78 1.79 4.54 ;
        RECT 2.65 3.78 2.81 4.54 ;
        RECT 3.67 3.78 3.83 4.54 ;
        RECT 4.69 3.78 4.85 4.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0 7.34 6.24 7.78 ;
        RECT 1.63 0 1.79 0.76 ;
        RECT 2.65 0 2.81 0.76 ;
        RECT 3.67 0 3.83 0.76 ;
        RECT 4.96 0 5.12 0.76 ;
        RECT 1.63 6.8 1.79 7.56 ;
        RECT 2.65 6.8 2.81 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.205 0.4 0.455 0.76 ;
      RECT 0.205 3.02 0.455 3.38 ;
      RECT 2.095 0.4 2.345 0.76 ;
      RECT 3.115 0.4 3.365 0.76 ;
      RECT 3.625 3.02 3.875 3.38 ;
      RECT 4.405 0.4 4.655 0.76 ;
      RECT 0.185 2.42 1.165 2.63 ;
      RECT 2.075 2.355 5.425 2.565 ;
      RECT 0.205 6.8 0.455 7.16 ;
      RECT 0.205 4.18 0.455 4.54 ;
      RECT 2.095 6.8 2.345 7.16 ;
      RECT 3.115 4.18 3.365 4.54 ;
      RECT 3.625 6.8 3.875 7.16 ;
      RECT 4.135 4.18 4.385 4.54 ;
      RECT 0.805 5.11 1.235 5.32 ;
      RECT 0.185 4.72 3.115 4.93 ;
      RECT 2.075 5.11 4.405 5.32 ;
      RECT 3.095 5.5 4.645 5.71 ;
    LAYER Metal2 ;
      RECT 0.23 0.47 0.43 3.31 ;
      RECT 3.65 2.46 3.85 3.31 ;
      RECT 3.605 2.36 3.895 2.56 ;
      RECT 4.94 2.045 5.14 3.31 ;
      RECT 4.895 1.945 5.185 2.145 ;
      RECT 5.45 0.47 5.65 2.045 ;
      RECT 5.405 1.945 5.695 2.145 ;
      RECT 2.075 0.445 4.675 0.645 ;
      RECT 0.23 4.25 0.43 7.09 ;
      RECT 3.14 4.25 3.34 5.605 ;
      RECT 3.095 5.505 3.385 5.705 ;
      RECT 3.65 5.605 3.85 7.09 ;
      RECT 3.605 5.505 3.895 5.705 ;
      RECT 4.16 4.25 4.36 5.215 ;
      RECT 4.115 5.115 4.405 5.315 ;
      RECT 0.92 2.525 1.12 5.215 ;
      RECT 0.875 2.425 1.165 2.625 ;
      RECT 0.875 5.115 1.165 5.315 ;
      RECT 2.12 0.4 2.32 7.09 ;
  END
END sudyn_ckd_or8_1

END LIBRARY
