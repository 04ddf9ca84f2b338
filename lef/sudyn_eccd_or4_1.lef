VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_eccd_or4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_eccd_or4_1 0 0 ;
  SIZE 12.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.765 3.02 6.015 3.38 ;
        RECT 6.295 0.4 6.505 1.145 ;
        RECT 8.045 3.02 8.295 3.38 ;
        RECT 9.305 3.02 9.555 3.38 ;
        RECT 5.745 1.85 11.84 2.06 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.995 2.63 6.785 2.84 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.095 2.63 7.985 2.84 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.355 1.46 9.245 1.67 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.615 1.37 10.505 1.58 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.875 1.37 11.84 1.58 ;
    END
  END A3
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.865 2.63 4.465 2.84 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.48 4 ;
        RECT 4.28 3.02 4.44 3.78 ;
        RECT 5.3 3.02 5.46 3.78 ;
        RECT 6.32 3.02 6.48 3.78 ;
        RECT 8.72 3.02 8.88 3.78 ;
        RECT 9.98 3.02 10.14 3.78 ;
        RECT 11.24 3.02 11.4 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
        RECT 1.2 0 1.36 0.76 ;
        RECT 2.46 0 2.62 0.76 ;
        RECT 3.72 0 3.88 0.76 ;
        RECT 4.79 0 4.95 0.76 ;
        RECT 5.81 0 5.97 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.525 0.4 0.775 0.76 ;
      RECT 1.805 0.4 2.015 1.145 ;
      RECT 3.065 0.4 3.275 1.145 ;
      RECT 3.675 3.02 3.925 3.38 ;
      RECT 4.235 0.4 4.485 0.76 ;
      RECT 4.745 3.02 4.995 3.38 ;
      RECT 5.275 0.4 5.485 1.145 ;
      RECT 6.805 0.4 7.015 1.145 ;
      RECT 6.785 3.02 7.035 3.38 ;
      RECT 7.415 0.4 7.665 0.76 ;
      RECT 8.065 0.4 8.275 1.145 ;
      RECT 8.675 0.4 8.925 0.76 ;
      RECT 9.325 0.4 9.535 1.145 ;
      RECT 9.935 0.4 10.185 0.76 ;
      RECT 10.585 0.4 10.795 1.145 ;
      RECT 10.565 3.02 10.815 3.38 ;
      RECT 11.195 0.4 11.445 0.76 ;
      RECT 11.995 0.4 12.205 1.145 ;
      RECT 11.975 3.02 12.225 3.38 ;
      RECT 0.505 2.63 3.615 2.84 ;
      RECT 3.95 1.85 5.525 2.06 ;
      RECT 1.765 2.24 12.245 2.45 ;
    LAYER Metal2 ;
      RECT 1.81 0.855 2.01 2.345 ;
      RECT 1.765 2.245 2.055 2.445 ;
      RECT 3.07 0.855 3.27 2.345 ;
      RECT 3.025 2.245 3.315 2.445 ;
      RECT 3.7 2.345 3.9 3.31 ;
      RECT 3.655 2.245 3.945 2.445 ;
      RECT 4.77 1.955 4.97 3.31 ;
      RECT 4.725 1.855 5.015 2.055 ;
      RECT 5.28 0.855 5.48 1.955 ;
      RECT 5.235 1.855 5.525 2.055 ;
      RECT 5.79 1.955 5.99 3.31 ;
      RECT 5.745 1.855 6.035 2.055 ;
      RECT 6.3 0.855 6.5 1.955 ;
      RECT 6.255 1.855 6.545 2.055 ;
      RECT 6.81 2.345 7.01 3.31 ;
      RECT 6.765 2.245 7.055 2.445 ;
      RECT 8.07 1.955 8.27 3.31 ;
      RECT 8.025 1.855 8.315 2.055 ;
      RECT 9.33 1.955 9.53 3.31 ;
      RECT 9.285 1.855 9.575 2.055 ;
      RECT 12 2.345 12.2 3.31 ;
      RECT 11.955 2.245 12.245 2.445 ;
      RECT 0.55 0.4 0.75 2.735 ;
      RECT 0.505 2.635 0.795 2.835 ;
      RECT 10.59 0.855 10.79 3.31 ;
      RECT 0.505 0.445 11.465 0.645 ;
      RECT 6.765 0.9 12.245 1.1 ;
  END
END sudyn_eccd_or4_1

END LIBRARY
