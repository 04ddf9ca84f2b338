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
        RECT 2.835 0.4 3.085 0.76 ;
        RECT 2.835 3.02 3.085 3.38 ;
        RECT 2.735 0.94 3.175 1.15 ;
        RECT 2.065 5.02 3.105 5.23 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.96 4.955 1.585 5.165 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 5.345 0.88 5.555 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 6.255 1.39 6.465 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.47 5.41 2.065 5.62 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.98 6.255 3.025 6.465 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.095 0.88 1.305 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.005 1.39 2.215 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.47 2.395 2.065 2.605 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.98 1.095 2.545 1.305 ;
    END
  END A7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 2.37 3.02 2.53 3.78 ;
        RECT 1.35 3.78 1.51 4.54 ;
        RECT 1.86 3.78 2.02 4.54 ;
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
        RECT 0.33 0 0.49 0.76 ;
        RECT 1.35 0 1.51 0.76 ;
        RECT 2.37 0 2.53 0.76 ;
        RECT 0.84 6.8 1 7.56 ;
        RECT 1.86 6.8 2.02 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.795 0.4 1.045 0.76 ;
      RECT 1.815 0.4 2.065 0.76 ;
      RECT 0.775 1.55 2.835 1.76 ;
      RECT 0.285 6.8 0.535 7.16 ;
      RECT 0.795 4.18 1.045 4.54 ;
      RECT 1.305 6.8 1.555 7.16 ;
      RECT 2.325 6.8 2.575 7.16 ;
      RECT 2.325 4.18 2.575 4.54 ;
      RECT 0.265 5.8 2.595 6.01 ;
    LAYER Metal2 ;
      RECT 0.82 0.47 1.02 1.655 ;
      RECT 0.775 1.555 1.065 1.755 ;
      RECT 1.84 0.47 2.04 1.655 ;
      RECT 1.795 1.555 2.085 1.755 ;
      RECT 2.86 0.47 3.06 3.31 ;
      RECT 0.31 5.905 0.51 7.09 ;
      RECT 0.265 5.805 0.555 6.005 ;
      RECT 0.82 4.25 1.02 5.905 ;
      RECT 0.775 5.805 1.065 6.005 ;
      RECT 1.33 5.905 1.53 7.09 ;
      RECT 1.285 5.805 1.575 6.005 ;
      RECT 2.35 4.25 2.55 7.09 ;
      RECT 2.35 1.655 2.55 5.905 ;
      RECT 2.305 1.555 2.595 1.755 ;
      RECT 2.305 5.805 2.595 6.005 ;
      RECT 2.86 1.045 3.06 5.125 ;
      RECT 2.815 0.945 3.105 1.145 ;
      RECT 2.815 5.025 3.105 5.225 ;
  END
END sudyn_sfld_or8_1

END LIBRARY
