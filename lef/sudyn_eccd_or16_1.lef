VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_eccd_or16_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_eccd_or16_1 0 0 ;
  SIZE 8.64 BY 7.56 ;
  SYMMETRY X ;
  SITE sudyn_dh ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.605 4.18 7.855 4.54 ;
        RECT 8.115 6.8 8.365 7.16 ;
        RECT 5.245 4.985 8.385 5.195 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 1.875 7.845 2.085 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.75 5.465 1.585 5.675 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.38 5.075 2.065 5.285 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.01 1.395 2.545 1.605 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.64 1.785 3.07 1.995 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.395 3.7 1.605 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.9 1.395 4.465 1.605 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.53 1.785 4.96 1.995 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 2.285 5.59 2.495 ;
    END
  END A7
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 1.395 6.22 1.605 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.42 1.395 6.865 1.605 ;
    END
  END A9
  PIN A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.01 5.465 2.545 5.675 ;
    END
  END A10
  PIN A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.64 5.075 3.07 5.285 ;
    END
  END A11
  PIN A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 4.685 3.7 4.895 ;
    END
  END A12
  PIN A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.9 5.075 4.465 5.285 ;
    END
  END A13
  PIN A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.75 1.395 1.585 1.605 ;
    END
  END A14
  PIN A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.38 1.785 2.065 1.995 ;
    END
  END A15
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 1.895 6.85 2.105 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
        RECT 6.24 3.02 6.4 3.78 ;
        RECT 7.38 3.02 7.54 3.78 ;
        RECT 5.61 3.78 5.77 4.54 ;
        RECT 7.02 3.78 7.18 4.54 ;
        RECT 8.16 3.78 8.32 4.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0 7.34 8.64 7.78 ;
        RECT 7.38 0 7.54 0.76 ;
        RECT 4.98 6.8 5.14 7.56 ;
        RECT 6.24 6.8 6.4 7.56 ;
        RECT 7.65 6.8 7.81 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.525 0.4 0.775 0.76 ;
      RECT 1.175 0.4 1.385 1.145 ;
      RECT 1.785 0.4 2.035 0.76 ;
      RECT 2.435 0.4 2.645 1.145 ;
      RECT 3.045 0.4 3.295 0.76 ;
      RECT 3.695 0.4 3.905 1.145 ;
      RECT 4.305 0.4 4.555 0.76 ;
      RECT 4.955 0.4 5.165 1.145 ;
      RECT 5.565 0.4 5.815 0.76 ;
      RECT 6.215 0.4 6.425 1.145 ;
      RECT 6.825 0.4 7.075 0.76 ;
      RECT 6.825 3.02 7.075 3.38 ;
      RECT 7.845 0.4 8.095 0.76 ;
      RECT 7.845 3.02 8.095 3.38 ;
      RECT 7.075 1.395 8.115 1.605 ;
      RECT 6.175 2.33 7.095 2.54 ;
      RECT 0.525 6.8 0.775 7.16 ;
      RECT 1.175 6.415 1.385 7.16 ;
      RECT 1.785 6.8 2.035 7.16 ;
      RECT 2.435 6.415 2.645 7.16 ;
      RECT 3.045 6.8 3.295 7.16 ;
      RECT 3.695 6.415 3.905 7.16 ;
      RECT 4.305 6.8 4.555 7.16 ;
      RECT 4.935 4.18 5.185 4.54 ;
      RECT 5.565 6.8 5.815 7.16 ;
      RECT 6.195 4.18 6.445 4.54 ;
      RECT 6.975 6.8 7.225 7.16 ;
      RECT 3.655 5.465 5.205 5.675 ;
      RECT 0.505 5.855 7.545 6.065 ;
      RECT 5.545 5.375 8.115 5.585 ;
    LAYER Metal2 ;
      RECT 6.85 2.435 7.05 3.31 ;
      RECT 6.805 2.335 7.095 2.535 ;
      RECT 7.87 0.47 8.07 3.31 ;
      RECT 0.505 0.445 7.095 0.645 ;
      RECT 1.135 0.9 6.465 1.1 ;
      RECT 4.96 4.25 5.16 5.57 ;
      RECT 4.915 5.47 5.205 5.67 ;
      RECT 5.59 5.48 5.79 7.09 ;
      RECT 5.545 5.38 5.835 5.58 ;
      RECT 6.22 4.25 6.42 5.48 ;
      RECT 6.175 5.38 6.465 5.58 ;
      RECT 7 5.48 7.2 7.09 ;
      RECT 6.955 5.38 7.245 5.58 ;
      RECT 7.63 4.25 7.83 5.09 ;
      RECT 7.585 4.99 7.875 5.19 ;
      RECT 8.14 5.09 8.34 7.09 ;
      RECT 8.095 4.99 8.385 5.19 ;
      RECT 0.505 6.915 4.575 7.115 ;
      RECT 1.135 6.46 3.945 6.66 ;
      RECT 3.7 0.855 3.9 6.705 ;
      RECT 0.55 0.4 0.75 7.16 ;
      RECT 6.22 2.435 6.42 5.48 ;
      RECT 6.175 2.335 6.465 2.535 ;
      RECT 6.175 5.38 6.465 5.58 ;
  END
END sudyn_eccd_or16_1

END LIBRARY
