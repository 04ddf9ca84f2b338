VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_eccd_ref
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_eccd_ref 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X ;
  SITE sudyn_dh ;
  PIN VBIAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.205 0.4 0.455 0.76 ;
        RECT 1.225 0.4 1.475 0.76 ;
        RECT 2.245 0.4 2.495 0.76 ;
        RECT 2.245 3.02 2.495 3.38 ;
        RECT 0.185 2.035 2.78 2.245 ;
        RECT 0.205 6.8 0.455 7.16 ;
        RECT 1.225 6.8 1.475 7.16 ;
        RECT 0.185 6.41 1.495 6.62 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 2.85 3.02 3.01 3.78 ;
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
        RECT 0.455 1.555 2.78 1.765 ;
        RECT 2.265 6.8 2.515 7.56 ;
        RECT 0.455 5.38 2.535 5.59 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.735 0.4 0.945 1.145 ;
      RECT 1.755 0.4 1.965 1.145 ;
      RECT 2.825 0.4 3.035 1.145 ;
      RECT 0.715 6.8 0.965 7.16 ;
      RECT 1.735 6.8 1.985 7.16 ;
      RECT 0.695 5.795 2.255 6.005 ;
    LAYER Metal2 ;
      RECT 2.27 2.14 2.47 3.31 ;
      RECT 2.225 2.04 2.515 2.24 ;
      RECT 0.185 0.445 2.515 0.645 ;
      RECT 0.695 0.9 3.075 1.1 ;
      RECT 0.74 5.9 0.94 7.09 ;
      RECT 0.695 5.8 0.985 6 ;
      RECT 1.25 6.515 1.45 7.15 ;
      RECT 1.205 6.415 1.495 6.615 ;
      RECT 2.29 5.485 2.49 7.09 ;
      RECT 2.245 5.385 2.535 5.585 ;
      RECT 0.23 0.4 0.43 7.09 ;
      RECT 1.76 0.855 1.96 7.09 ;
      RECT 0.74 1.66 0.94 5.485 ;
      RECT 0.695 1.56 0.985 1.76 ;
      RECT 0.695 5.385 0.985 5.585 ;
  END
END sudyn_eccd_ref

END LIBRARY
