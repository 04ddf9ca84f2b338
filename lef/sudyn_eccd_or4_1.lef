VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_eccd_or4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_eccd_or4_1 0 0 ;
  SIZE 11.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.115 2.635 5.325 3.38 ;
        RECT 5.625 0.4 5.835 1.145 ;
        RECT 5.075 2.185 10.535 2.395 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.735 2.63 3.505 2.84 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.57 1.705 7.475 1.915 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.725 2.975 8.495 3.185 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.745 1.795 9.515 2.005 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.765 1.705 10.705 1.915 ;
    END
  END A3
  PIN VBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.805 1.795 6.385 2.005 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.04 4 ;
        RECT 1.04 3.02 1.2 3.78 ;
        RECT 2.08 3.02 2.24 3.78 ;
        RECT 4.63 3.02 4.79 3.78 ;
        RECT 5.65 3.02 5.81 3.78 ;
        RECT 7.01 3.02 7.17 3.78 ;
        RECT 9.56 3.02 9.72 3.78 ;
        RECT 10.58 3.02 10.74 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 1.04 0 1.2 0.76 ;
        RECT 2.08 0 2.24 0.76 ;
        RECT 3.1 0 3.26 0.76 ;
        RECT 4.12 0 4.28 0.76 ;
        RECT 5.14 0 5.3 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.485 0.4 0.735 0.76 ;
      RECT 0.485 3.02 0.735 3.38 ;
      RECT 1.505 0.4 1.755 0.76 ;
      RECT 2.565 0.4 2.775 1.145 ;
      RECT 2.545 3.02 2.795 3.38 ;
      RECT 3.585 0.4 3.795 1.145 ;
      RECT 4.605 0.4 4.815 1.145 ;
      RECT 6.185 0.4 6.435 0.76 ;
      RECT 6.185 3.02 6.435 3.38 ;
      RECT 6.985 0.4 7.195 1.145 ;
      RECT 7.475 0.4 7.725 0.76 ;
      RECT 8.005 0.4 8.215 1.145 ;
      RECT 8.495 0.4 8.745 0.76 ;
      RECT 9.025 0.4 9.235 1.145 ;
      RECT 9.515 0.4 9.765 0.76 ;
      RECT 10.045 0.4 10.255 1.145 ;
      RECT 10.025 3.02 10.275 3.38 ;
      RECT 10.535 0.4 10.785 0.76 ;
      RECT 1.485 2.15 4.585 2.36 ;
      RECT 0.465 1.76 1.505 1.97 ;
      RECT 2.525 1.76 5.605 1.97 ;
    LAYER Metal2 ;
      RECT 0.51 0.47 0.71 3.31 ;
      RECT 3.59 0.855 3.79 1.865 ;
      RECT 3.545 1.765 3.835 1.965 ;
      RECT 4.61 0.855 4.81 1.865 ;
      RECT 4.565 1.765 4.855 1.965 ;
      RECT 5.12 2.29 5.32 2.925 ;
      RECT 5.075 2.19 5.365 2.39 ;
      RECT 5.63 0.855 5.83 2.29 ;
      RECT 5.585 2.19 5.875 2.39 ;
      RECT 1.53 0.4 1.73 2.255 ;
      RECT 1.485 2.155 1.775 2.355 ;
      RECT 10.05 0.855 10.25 3.31 ;
      RECT 2.57 0.855 2.77 3.38 ;
      RECT 1.485 0.445 10.805 0.645 ;
      RECT 6.945 0.9 10.295 1.1 ;
      RECT 2.525 3.135 6.455 3.335 ;
  END
END sudyn_eccd_or4_1

END LIBRARY
