VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_sfld_or8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_sfld_or8_1 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X ;
  SITE sudyn_dh ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.815 0.4 4.065 0.76 ;
        RECT 3.03 2.72 4.085 2.93 ;
        RECT 1.265 4.18 1.515 4.54 ;
        RECT 1.245 4.95 3.32 5.16 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 6.755 0.84 6.965 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.43 6.255 2.065 6.465 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 5.755 2.37 5.965 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.55 0.84 1.76 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.94 1.35 2.15 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.485 1.86 1.695 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.875 2.37 2.085 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.45 2.265 3.025 2.475 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.96 1.55 3.505 1.76 ;
    END
  END A7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.8 3.78 0.96 4.54 ;
        RECT 1.82 3.78 1.98 4.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0 7.34 4.32 7.78 ;
        RECT 0.29 0 0.45 0.76 ;
        RECT 1.31 0 1.47 0.76 ;
        RECT 2.33 0 2.49 0.76 ;
        RECT 3.35 0 3.51 0.76 ;
        RECT 1.82 6.8 1.98 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.755 0.4 1.005 0.76 ;
      RECT 1.775 0.4 2.025 0.76 ;
      RECT 2.795 0.4 3.045 0.76 ;
      RECT 0.735 1.095 3.815 1.305 ;
      RECT 0.245 4.18 0.495 4.54 ;
      RECT 1.265 6.8 1.515 7.16 ;
      RECT 2.285 6.8 2.535 7.16 ;
      RECT 2.285 4.18 2.535 4.54 ;
      RECT 0.225 5.865 1.265 6.075 ;
      RECT 1.005 5.365 2.555 5.575 ;
    LAYER Metal2 ;
      RECT 0.78 0.47 0.98 1.2 ;
      RECT 0.735 1.1 1.025 1.3 ;
      RECT 1.8 0.47 2 1.2 ;
      RECT 1.755 1.1 2.045 1.3 ;
      RECT 2.82 0.47 3.02 1.2 ;
      RECT 2.775 1.1 3.065 1.3 ;
      RECT 3.84 0.47 4.04 2.825 ;
      RECT 3.795 2.725 4.085 2.925 ;
      RECT 0.27 4.25 0.47 5.97 ;
      RECT 0.225 5.87 0.515 6.07 ;
      RECT 1.29 5.47 1.49 7.09 ;
      RECT 1.245 5.37 1.535 5.57 ;
      RECT 1.29 4.25 1.49 5.055 ;
      RECT 1.245 4.955 1.535 5.155 ;
      RECT 2.31 4.25 2.51 7.09 ;
      RECT 2.31 1.2 2.51 5.47 ;
      RECT 2.265 1.1 2.555 1.3 ;
      RECT 2.265 5.37 2.555 5.57 ;
      RECT 3.075 2.825 3.275 5.055 ;
      RECT 3.03 2.725 3.32 2.925 ;
      RECT 3.03 4.955 3.32 5.155 ;
  END
END sudyn_sfld_or8_1

END LIBRARY
