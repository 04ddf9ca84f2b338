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
        RECT 2.325 3.02 2.575 3.38 ;
        RECT 2.835 0.4 3.085 0.76 ;
        RECT 1.555 2.355 3.105 2.565 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 6.255 0.88 6.465 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.095 0.88 1.305 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.96 1.485 1.585 1.695 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.47 1.095 2.065 1.305 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.98 1.485 2.545 1.695 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.96 5.41 1.585 5.62 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.47 6.255 2.065 6.465 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.98 5.865 2.545 6.075 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 6.255 3.025 6.465 ;
    END
  END A7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 1.86 3.02 2.02 3.78 ;
        RECT 2.88 3.02 3.04 3.78 ;
        RECT 0.84 3.78 1 4.54 ;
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
        RECT 1.35 6.8 1.51 7.56 ;
        RECT 2.37 6.8 2.53 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.795 0.4 1.045 0.76 ;
      RECT 1.305 3.02 1.555 3.38 ;
      RECT 1.815 0.4 2.065 0.76 ;
      RECT 0.775 1.965 2.835 2.175 ;
      RECT 0.285 4.18 0.535 4.54 ;
      RECT 0.795 6.8 1.045 7.16 ;
      RECT 1.815 6.8 2.065 7.16 ;
      RECT 2.835 6.8 3.085 7.16 ;
      RECT 0.265 5.8 1.065 6.01 ;
    LAYER Metal2 ;
      RECT 1.33 2.07 1.53 3.31 ;
      RECT 1.285 1.97 1.575 2.17 ;
      RECT 2.35 2.46 2.55 3.31 ;
      RECT 2.305 2.36 2.595 2.56 ;
      RECT 2.86 0.47 3.06 2.46 ;
      RECT 2.815 2.36 3.105 2.56 ;
      RECT 0.775 0.445 2.085 0.645 ;
      RECT 0.31 4.25 0.51 5.905 ;
      RECT 0.265 5.805 0.555 6.005 ;
      RECT 0.775 6.915 3.105 7.115 ;
      RECT 0.82 0.4 1.02 7.16 ;
  END
END sudyn_sfld_or8_1

END LIBRARY
