VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_eccd_or16_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_eccd_or16_1 0 0 ;
  SIZE 9.12 BY 7.56 ;
  SYMMETRY X ;
  SITE sudyn_dh ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.425 0.4 1.675 0.76 ;
        RECT 1.425 3.02 1.675 3.38 ;
        RECT 1.295 1.555 3.805 1.765 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.655 2.01 1.185 2.22 ;
        RECT 0.655 5.405 1.185 5.615 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.945 4.4 2.155 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.48 2.855 5.425 3.065 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.65 5.405 5.08 5.615 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 5.795 5.59 6.005 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 5.405 6.1 5.615 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.095 5.795 6.61 6.005 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.575 5.405 7.12 5.615 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.99 2.01 5.905 2.22 ;
    END
  END A7
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 5.795 7.63 6.005 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.71 5.405 8.785 5.615 ;
    END
  END A9
  PIN A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.59 5.405 2.065 5.615 ;
    END
  END A10
  PIN A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.1 5.795 2.545 6.005 ;
    END
  END A11
  PIN A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.61 5.405 3.04 5.615 ;
    END
  END A12
  PIN A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.12 5.795 3.55 6.005 ;
    END
  END A13
  PIN A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.63 5.405 4.06 5.615 ;
    END
  END A14
  PIN A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.14 5.795 4.57 6.005 ;
    END
  END A15
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.135 0.595 2.565 0.805 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
        RECT 0.96 3.02 1.12 3.78 ;
        RECT 1.98 3.02 2.14 3.78 ;
        RECT 3.34 3.02 3.5 3.78 ;
        RECT 0.96 3.78 1.12 4.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 0 7.34 9.12 7.78 ;
        RECT 0.96 0 1.12 0.76 ;
        RECT 5.91 0 6.07 0.76 ;
        RECT 6.93 0 7.09 0.76 ;
        RECT 7.95 0 8.11 0.76 ;
        RECT 0.96 6.8 1.12 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.405 3.02 0.655 3.38 ;
      RECT 2.515 3.02 2.765 3.38 ;
      RECT 3.805 0.4 4.055 0.76 ;
      RECT 3.805 3.02 4.055 3.38 ;
      RECT 4.315 0.4 4.565 0.76 ;
      RECT 4.825 0.4 5.075 0.76 ;
      RECT 5.335 0.4 5.585 0.76 ;
      RECT 6.375 0.4 6.625 0.76 ;
      RECT 7.395 0.4 7.645 0.76 ;
      RECT 8.415 0.4 8.665 0.76 ;
      RECT 3.785 2.4 8.325 2.61 ;
      RECT 4.295 1.555 8.415 1.765 ;
      RECT 0.385 1.05 6.645 1.26 ;
      RECT 0.405 6.8 0.655 7.16 ;
      RECT 0.405 4.18 0.655 4.54 ;
      RECT 1.445 6.415 1.655 7.16 ;
      RECT 1.935 6.8 2.185 7.16 ;
      RECT 2.465 6.415 2.675 7.16 ;
      RECT 2.955 6.8 3.205 7.16 ;
      RECT 3.485 6.415 3.695 7.16 ;
      RECT 3.975 6.8 4.225 7.16 ;
      RECT 4.505 6.415 4.715 7.16 ;
      RECT 4.995 6.8 5.245 7.16 ;
      RECT 5.525 6.415 5.735 7.16 ;
      RECT 6.015 6.8 6.265 7.16 ;
      RECT 6.545 6.415 6.755 7.16 ;
      RECT 7.035 6.8 7.285 7.16 ;
      RECT 7.565 6.415 7.775 7.16 ;
      RECT 8.055 6.8 8.305 7.16 ;
      RECT 0.385 5.795 1.425 6.005 ;
    LAYER Metal2 ;
      RECT 0.43 1.155 0.63 3.31 ;
      RECT 0.385 1.055 0.675 1.255 ;
      RECT 1.45 0.47 1.65 3.31 ;
      RECT 2.54 1.155 2.74 3.31 ;
      RECT 2.495 1.055 2.785 1.255 ;
      RECT 3.83 0.47 4.03 3.31 ;
      RECT 4.34 0.47 4.54 1.66 ;
      RECT 4.295 1.56 4.585 1.76 ;
      RECT 4.85 0.47 5.05 2.505 ;
      RECT 4.805 2.405 5.095 2.605 ;
      RECT 5.36 0.47 5.56 1.66 ;
      RECT 5.315 1.56 5.605 1.76 ;
      RECT 6.4 0.4 6.6 1.155 ;
      RECT 6.355 1.055 6.645 1.255 ;
      RECT 6.355 0.445 8.685 0.645 ;
      RECT 0.43 4.25 0.63 7.09 ;
      RECT 1.915 6.915 8.325 7.115 ;
      RECT 1.405 6.46 7.815 6.66 ;
      RECT 8.08 2.505 8.28 7.16 ;
      RECT 8.035 2.405 8.325 2.605 ;
      RECT 7.57 1.66 7.77 6.705 ;
      RECT 7.525 1.56 7.815 1.76 ;
      RECT 0.94 2.115 1.14 5.51 ;
      RECT 0.895 2.015 1.185 2.215 ;
      RECT 0.895 5.41 1.185 5.61 ;
  END
END sudyn_eccd_or16_1

END LIBRARY
