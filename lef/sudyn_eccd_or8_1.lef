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
        RECT 5.555 3.02 5.805 3.38 ;
        RECT 6.065 0.4 6.315 0.76 ;
        RECT 3.195 2.265 6.335 2.475 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.025 5.175 5.795 5.385 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.85 1.105 2.06 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 5.955 1.105 6.165 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.22 5.565 1.65 5.775 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 5.955 2.28 6.165 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.48 5.955 3.025 6.165 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.11 5.565 3.54 5.775 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.74 5.565 4.945 5.775 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 5.955 4.8 6.165 ;
    END
  END A7
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 5.175 4.8 5.385 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 3.56 3.02 3.72 3.78 ;
        RECT 4.97 3.02 5.13 3.78 ;
        RECT 6.11 3.02 6.27 3.78 ;
        RECT 4.19 3.78 4.35 4.54 ;
        RECT 5.33 3.78 5.49 4.54 ;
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
        RECT 1.67 0 1.83 0.76 ;
        RECT 2.93 0 3.09 0.76 ;
        RECT 4.19 0 4.35 0.76 ;
        RECT 5.6 0 5.76 0.76 ;
        RECT 5.33 6.8 5.49 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.365 0.4 0.615 0.76 ;
      RECT 0.995 0.4 1.245 0.76 ;
      RECT 2.255 0.4 2.505 0.76 ;
      RECT 2.885 3.02 3.135 3.38 ;
      RECT 3.515 0.4 3.765 0.76 ;
      RECT 4.145 3.02 4.395 3.38 ;
      RECT 4.925 0.4 5.175 0.76 ;
      RECT 0.345 0.94 3.155 1.15 ;
      RECT 0.975 1.395 5.495 1.605 ;
      RECT 4.125 1.875 6.065 2.085 ;
      RECT 0.365 6.8 0.615 7.16 ;
      RECT 1.015 6.415 1.225 7.16 ;
      RECT 1.625 6.8 1.875 7.16 ;
      RECT 2.275 6.415 2.485 7.16 ;
      RECT 2.885 6.8 3.135 7.16 ;
      RECT 3.535 6.415 3.745 7.16 ;
      RECT 4.145 6.8 4.395 7.16 ;
      RECT 4.795 6.415 5.005 7.16 ;
      RECT 4.775 4.18 5.025 4.54 ;
      RECT 5.795 6.8 6.045 7.16 ;
      RECT 5.795 4.18 6.045 4.54 ;
      RECT 5.025 5.955 6.065 6.165 ;
      RECT 4.125 4.72 5.045 4.93 ;
    LAYER Metal2 ;
      RECT 1.02 0.47 1.22 1.5 ;
      RECT 0.975 1.4 1.265 1.6 ;
      RECT 2.91 1.045 3.11 3.31 ;
      RECT 2.865 0.945 3.155 1.145 ;
      RECT 4.17 1.98 4.37 3.31 ;
      RECT 4.125 1.88 4.415 2.08 ;
      RECT 5.58 2.37 5.78 3.31 ;
      RECT 5.535 2.27 5.825 2.47 ;
      RECT 6.09 0.47 6.29 2.37 ;
      RECT 6.045 2.27 6.335 2.47 ;
      RECT 4.95 0.4 5.15 1.98 ;
      RECT 4.905 1.88 5.195 2.08 ;
      RECT 2.235 0.445 5.195 0.645 ;
      RECT 4.8 4.19 5 4.825 ;
      RECT 4.755 4.725 5.045 4.925 ;
      RECT 5.82 4.25 6.02 7.09 ;
      RECT 0.345 6.915 4.415 7.115 ;
      RECT 0.975 6.46 5.045 6.66 ;
      RECT 0.39 0.47 0.59 7.16 ;
      RECT 2.28 1.5 2.48 6.705 ;
      RECT 2.235 1.4 2.525 1.6 ;
      RECT 4.17 1.98 4.37 4.825 ;
      RECT 4.125 1.88 4.415 2.08 ;
      RECT 4.125 4.725 4.415 4.925 ;
  END
END sudyn_eccd_or8_1

END LIBRARY
