VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_sfld_or16_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_sfld_or16_1 0 0 ;
  SIZE 5.28 BY 7.56 ;
  SYMMETRY X ;
  SITE sudyn_dh ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.285 3.02 4.535 3.38 ;
        RECT 4.795 0.4 5.045 0.76 ;
        RECT 3.515 1.94 5.065 2.15 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 5.385 4.795 5.595 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.095 0.8 1.305 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.485 1.31 1.695 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 6.255 1.31 6.465 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 5.865 1.82 6.075 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 6.255 2.33 6.465 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 5.865 2.84 6.075 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.92 6.255 3.505 6.465 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 4.54 3.86 4.75 ;
    END
  END A7
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 6.255 4.37 6.465 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 5.865 4.88 6.075 ;
    END
  END A9
  PIN A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.095 1.82 1.305 ;
    END
  END A10
  PIN A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.485 2.33 1.695 ;
    END
  END A11
  PIN A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.095 2.84 1.305 ;
    END
  END A12
  PIN A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.485 3.35 1.695 ;
    END
  END A13
  PIN A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.095 3.86 1.305 ;
    END
  END A14
  PIN A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.94 1.485 4.465 1.695 ;
    END
  END A15
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 3.82 3.02 3.98 3.78 ;
        RECT 4.84 3.02 5 3.78 ;
        RECT 0.76 3.78 0.92 4.54 ;
        RECT 4.84 3.78 5 4.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0 7.34 5.28 7.78 ;
        RECT 0.25 0 0.41 0.76 ;
        RECT 1.27 0 1.43 0.76 ;
        RECT 2.29 0 2.45 0.76 ;
        RECT 3.31 0 3.47 0.76 ;
        RECT 4.33 0 4.49 0.76 ;
        RECT 1.27 6.8 1.43 7.56 ;
        RECT 2.29 6.8 2.45 7.56 ;
        RECT 3.31 6.8 3.47 7.56 ;
        RECT 4.33 6.8 4.49 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.715 0.4 0.965 0.76 ;
      RECT 1.735 0.4 1.985 0.76 ;
      RECT 2.755 0.4 3.005 0.76 ;
      RECT 3.265 3.02 3.515 3.38 ;
      RECT 3.775 0.4 4.025 0.76 ;
      RECT 3.245 2.395 5.065 2.605 ;
      RECT 0.205 4.18 0.455 4.54 ;
      RECT 0.715 6.8 0.965 7.16 ;
      RECT 1.735 6.8 1.985 7.16 ;
      RECT 2.755 6.8 3.005 7.16 ;
      RECT 3.775 6.8 4.025 7.16 ;
      RECT 4.285 4.18 4.535 4.54 ;
      RECT 4.795 6.8 5.045 7.16 ;
      RECT 0.185 4.93 5.065 5.14 ;
    LAYER Metal2 ;
      RECT 3.29 2.5 3.49 3.31 ;
      RECT 3.245 2.4 3.535 2.6 ;
      RECT 4.31 2.045 4.51 3.31 ;
      RECT 4.265 1.945 4.555 2.145 ;
      RECT 4.82 0.47 5.02 2.045 ;
      RECT 4.775 1.945 5.065 2.145 ;
      RECT 3.8 0.4 4 2.5 ;
      RECT 3.755 2.4 4.045 2.6 ;
      RECT 0.695 0.445 4.045 0.645 ;
      RECT 0.23 4.25 0.43 5.035 ;
      RECT 0.185 4.935 0.475 5.135 ;
      RECT 4.31 4.25 4.51 5.035 ;
      RECT 4.265 4.935 4.555 5.135 ;
      RECT 0.695 6.915 5.065 7.115 ;
      RECT 4.82 2.5 5.02 7.16 ;
      RECT 4.775 2.4 5.065 2.6 ;
  END
END sudyn_sfld_or16_1

END LIBRARY
