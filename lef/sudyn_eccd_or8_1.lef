VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_eccd_or8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_eccd_or8_1 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X ;
  SITE sudyn_dh ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.225 0.4 1.475 0.76 ;
        RECT 1.225 3.02 1.475 3.38 ;
        RECT 1.205 1.72 3.605 1.93 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 0.94 5.085 1.15 ;
        RECT 4.795 5.015 5.835 5.225 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 4.495 1.33 4.705 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 5.795 1.84 6.005 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 5.405 2.35 5.615 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.43 5.795 3.025 6.005 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.94 5.405 3.505 5.615 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.45 5.795 3.985 6.005 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.96 5.405 4.465 5.615 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.47 5.795 4.945 6.005 ;
    END
  END A7
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.33 2.365 1.54 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 0.76 3.02 0.92 3.78 ;
        RECT 1.78 3.02 1.94 3.78 ;
        RECT 3.14 3.02 3.3 3.78 ;
        RECT 5.88 3.78 6.04 4.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0 7.34 6.72 7.78 ;
        RECT 1.78 0 1.94 0.76 ;
        RECT 4.16 0 4.32 0.76 ;
        RECT 5.18 0 5.34 0.76 ;
        RECT 6.2 0 6.36 0.76 ;
        RECT 0.25 6.8 0.41 7.56 ;
        RECT 5.37 6.8 5.53 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.205 3.02 0.455 3.38 ;
      RECT 2.315 3.02 2.565 3.38 ;
      RECT 3.605 0.4 3.855 0.76 ;
      RECT 3.605 3.02 3.855 3.38 ;
      RECT 4.625 0.4 4.875 0.76 ;
      RECT 5.645 0.4 5.895 0.76 ;
      RECT 1.735 2.59 3.875 2.8 ;
      RECT 3.855 1.425 6.155 1.635 ;
      RECT 0.185 2.175 3.875 2.385 ;
      RECT 0.735 6.8 0.985 7.16 ;
      RECT 1.265 6.415 1.475 7.16 ;
      RECT 1.755 6.8 2.005 7.16 ;
      RECT 2.285 6.415 2.495 7.16 ;
      RECT 2.775 6.8 3.025 7.16 ;
      RECT 3.305 6.415 3.515 7.16 ;
      RECT 3.795 6.8 4.045 7.16 ;
      RECT 4.325 6.415 4.535 7.16 ;
      RECT 4.815 6.8 5.065 7.16 ;
      RECT 5.325 4.18 5.575 4.54 ;
      RECT 5.835 6.8 6.085 7.16 ;
      RECT 1.735 4.56 2.535 4.77 ;
      RECT 0.465 4.95 4.575 5.16 ;
      RECT 5.065 5.405 6.105 5.615 ;
    LAYER Metal2 ;
      RECT 0.23 2.28 0.43 3.31 ;
      RECT 0.185 2.18 0.475 2.38 ;
      RECT 1.25 0.47 1.45 3.31 ;
      RECT 2.34 2.28 2.54 3.31 ;
      RECT 2.295 2.18 2.585 2.38 ;
      RECT 3.63 2.695 3.83 3.33 ;
      RECT 3.585 2.595 3.875 2.795 ;
      RECT 3.63 0.4 3.83 2.28 ;
      RECT 3.585 2.18 3.875 2.38 ;
      RECT 3.585 0.445 5.915 0.645 ;
      RECT 5.35 4.25 5.55 5.51 ;
      RECT 5.305 5.41 5.595 5.61 ;
      RECT 5.86 5.51 6.06 7.09 ;
      RECT 5.815 5.41 6.105 5.61 ;
      RECT 0.76 5.055 0.96 7.16 ;
      RECT 0.715 4.955 1.005 5.155 ;
      RECT 2.29 4.665 2.49 6.705 ;
      RECT 2.245 4.565 2.535 4.765 ;
      RECT 0.715 6.915 5.085 7.115 ;
      RECT 1.225 6.46 4.575 6.66 ;
      RECT 1.78 2.695 1.98 4.665 ;
      RECT 1.735 2.595 2.025 2.795 ;
      RECT 1.735 4.565 2.025 4.765 ;
      RECT 4.33 1.53 4.53 5.055 ;
      RECT 4.285 1.43 4.575 1.63 ;
      RECT 4.285 4.955 4.575 5.155 ;
      RECT 4.84 1.045 5.04 5.12 ;
      RECT 4.795 0.945 5.085 1.145 ;
      RECT 4.795 5.02 5.085 5.22 ;
  END
END sudyn_eccd_or8_1

END LIBRARY
