VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_sfld_or8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_sfld_or8_1 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X ;
  SITE sudyn_dh ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 6.6 0.435 7.16 ;
        RECT 0.735 4.18 0.945 4.74 ;
        RECT 0.455 2.415 1.105 2.625 ;
        RECT 0.185 6.195 0.985 6.405 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 5.355 1.735 5.565 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.995 2.245 2.205 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.575 1.735 1.785 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 1.995 1.235 2.205 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 1.575 0.74 1.785 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 6.195 2.755 6.405 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 5.775 2.245 5.985 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 6.195 1.735 6.405 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 5.775 1.235 5.985 ;
    END
  END A7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.76 3.02 0.92 3.78 ;
        RECT 0.25 3.78 0.41 4.64 ;
        RECT 1.27 3.78 1.43 4.64 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0 7.34 3.36 7.78 ;
        RECT 0.25 0 0.41 0.86 ;
        RECT 1.27 0 1.43 0.86 ;
        RECT 2.29 0 2.45 0.86 ;
        RECT 0.76 6.7 0.92 7.56 ;
        RECT 1.78 6.7 1.94 7.56 ;
        RECT 2.8 6.7 2.96 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.735 0.4 0.945 0.96 ;
      RECT 1.755 0.4 1.965 0.96 ;
      RECT 0.205 3.02 0.455 3.38 ;
      RECT 1.245 6.6 1.455 7.16 ;
      RECT 2.265 6.6 2.475 7.16 ;
      RECT 1.755 4.18 1.965 4.74 ;
      RECT 0.185 1.155 2.005 1.365 ;
      RECT 0.455 4.935 2.515 5.145 ;
    LAYER Metal2 ;
      RECT 0.23 1.26 0.43 3.31 ;
      RECT 0.185 1.16 0.475 1.36 ;
      RECT 0.74 0.63 0.94 1.26 ;
      RECT 0.695 1.16 0.985 1.36 ;
      RECT 1.76 0.63 1.96 1.26 ;
      RECT 1.715 1.16 2.005 1.36 ;
      RECT 1.25 5.04 1.45 6.89 ;
      RECT 1.205 4.94 1.495 5.14 ;
      RECT 1.76 4.41 1.96 5.04 ;
      RECT 1.715 4.94 2.005 5.14 ;
      RECT 2.27 5.04 2.47 6.89 ;
      RECT 2.225 4.94 2.515 5.14 ;
      RECT 0.23 6.3 0.43 6.93 ;
      RECT 0.185 6.2 0.475 6.4 ;
      RECT 0.74 4.45 0.94 6.3 ;
      RECT 0.695 6.2 0.985 6.4 ;
      RECT 0.74 4.45 0.94 6.3 ;
      RECT 0.695 6.2 0.985 6.4 ;
      RECT 1.25 1.26 1.45 5.04 ;
      RECT 1.205 1.16 1.495 1.36 ;
      RECT 1.205 4.94 1.495 5.14 ;
      RECT 0.74 2.52 0.94 6.3 ;
      RECT 0.695 2.42 0.985 2.62 ;
      RECT 0.695 6.2 0.985 6.4 ;
  END
END sudyn_sfld_or8_1

END LIBRARY
