VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_eccd_or4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_eccd_or4_1 0 0 ;
  SIZE 14.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.715 0.4 8.925 1.145 ;
        RECT 8.695 3.02 8.945 3.38 ;
        RECT 11.515 3.02 11.765 3.38 ;
        RECT 13.555 3.02 13.805 3.38 ;
        RECT 8.675 1.85 13.825 2.06 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.835 2.63 7.605 2.84 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.455 2.63 11.185 2.84 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.61 1.37 11.515 1.58 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.765 1.37 12.535 1.58 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.785 1.37 13.585 1.58 ;
    END
  END A3
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.805 1.37 8.305 1.58 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.4 4 ;
        RECT 7.14 3.02 7.3 3.78 ;
        RECT 8.23 3.02 8.39 3.78 ;
        RECT 9.25 3.02 9.41 3.78 ;
        RECT 11.05 3.02 11.21 3.78 ;
        RECT 12.07 3.02 12.23 3.78 ;
        RECT 13.09 3.02 13.25 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
        RECT 1.02 0 1.18 0.76 ;
        RECT 2.04 0 2.2 0.76 ;
        RECT 3.06 0 3.22 0.76 ;
        RECT 4.08 0 4.24 0.76 ;
        RECT 5.1 0 5.26 0.76 ;
        RECT 6.12 0 6.28 0.76 ;
        RECT 7.14 0 7.3 0.76 ;
        RECT 8.23 0 8.39 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.445 0.4 0.695 0.76 ;
      RECT 1.505 0.4 1.715 1.145 ;
      RECT 2.525 0.4 2.735 1.145 ;
      RECT 3.545 0.4 3.755 1.145 ;
      RECT 4.565 0.4 4.775 1.145 ;
      RECT 5.585 0.4 5.795 1.145 ;
      RECT 6.585 0.4 6.835 0.76 ;
      RECT 6.585 3.02 6.835 3.38 ;
      RECT 7.625 0.4 7.835 1.145 ;
      RECT 7.605 3.02 7.855 3.38 ;
      RECT 9.225 0.4 9.435 1.145 ;
      RECT 9.715 0.4 9.965 0.76 ;
      RECT 10.245 0.4 10.455 1.145 ;
      RECT 10.225 3.02 10.475 3.38 ;
      RECT 11.005 0.4 11.255 0.76 ;
      RECT 11.535 0.4 11.745 1.145 ;
      RECT 12.025 0.4 12.275 0.76 ;
      RECT 12.555 0.4 12.765 1.145 ;
      RECT 12.535 3.02 12.785 3.38 ;
      RECT 13.045 0.4 13.295 0.76 ;
      RECT 13.575 0.4 13.785 1.145 ;
      RECT 0.425 2.975 6.075 3.185 ;
      RECT 6.325 1.825 7.875 2.035 ;
      RECT 1.465 2.24 13.555 2.45 ;
    LAYER Metal2 ;
      RECT 1.51 0.855 1.71 2.345 ;
      RECT 1.465 2.245 1.755 2.445 ;
      RECT 2.53 0.855 2.73 2.345 ;
      RECT 2.485 2.245 2.775 2.445 ;
      RECT 3.55 0.855 3.75 2.345 ;
      RECT 3.505 2.245 3.795 2.445 ;
      RECT 4.57 0.855 4.77 2.345 ;
      RECT 4.525 2.245 4.815 2.445 ;
      RECT 5.59 0.855 5.79 2.345 ;
      RECT 5.545 2.245 5.835 2.445 ;
      RECT 6.61 1.93 6.81 3.31 ;
      RECT 6.565 1.83 6.855 2.03 ;
      RECT 7.63 0.855 7.83 1.93 ;
      RECT 7.585 1.83 7.875 2.03 ;
      RECT 7.63 2.345 7.83 3.31 ;
      RECT 7.585 2.245 7.875 2.445 ;
      RECT 8.72 0.855 8.92 3.31 ;
      RECT 10.25 2.345 10.45 3.31 ;
      RECT 10.205 2.245 10.495 2.445 ;
      RECT 11.54 1.955 11.74 3.31 ;
      RECT 11.495 1.855 11.785 2.055 ;
      RECT 13.58 1.955 13.78 3.31 ;
      RECT 13.535 1.855 13.825 2.055 ;
      RECT 0.47 0.4 0.67 3.08 ;
      RECT 0.425 2.98 0.715 3.18 ;
      RECT 12.56 0.855 12.76 3.31 ;
      RECT 0.425 0.445 13.315 0.645 ;
      RECT 9.185 0.9 13.825 1.1 ;
  END
END sudyn_eccd_or4_1

END LIBRARY
