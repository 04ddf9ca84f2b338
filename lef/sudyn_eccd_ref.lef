VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_eccd_ref
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_eccd_ref 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X ;
  SITE sudyn_dh ;
  PIN VBIAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.205 0.4 0.455 0.76 ;
        RECT 1.465 0.4 1.715 0.76 ;
        RECT 2.725 0.4 2.975 0.76 ;
        RECT 2.725 3.02 2.975 3.38 ;
        RECT 0.185 1.875 3.295 2.085 ;
        RECT 0.205 6.8 0.455 7.16 ;
        RECT 1.465 6.8 1.715 7.16 ;
        RECT 0.185 6.41 1.735 6.62 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 3.4 3.02 3.56 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0 7.34 3.84 7.78 ;
        RECT 0.515 1.395 3.295 1.605 ;
        RECT 2.725 6.8 2.975 7.56 ;
        RECT 0.515 5.955 2.995 6.165 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.855 0.4 1.065 1.145 ;
      RECT 2.115 0.4 2.325 1.145 ;
      RECT 3.375 0.4 3.585 1.145 ;
      RECT 0.835 6.8 1.085 7.16 ;
      RECT 2.095 6.8 2.345 7.16 ;
      RECT 0.815 5.565 2.665 5.775 ;
    LAYER Metal2 ;
      RECT 2.75 1.98 2.95 3.31 ;
      RECT 2.705 1.88 2.995 2.08 ;
      RECT 0.185 0.445 2.995 0.645 ;
      RECT 0.815 0.9 3.625 1.1 ;
      RECT 0.86 5.67 1.06 7.09 ;
      RECT 0.815 5.57 1.105 5.77 ;
      RECT 1.49 6.515 1.69 7.15 ;
      RECT 1.445 6.415 1.735 6.615 ;
      RECT 2.75 6.06 2.95 7.09 ;
      RECT 2.705 5.96 2.995 6.16 ;
      RECT 0.23 0.4 0.43 7.09 ;
      RECT 2.12 0.855 2.32 7.09 ;
      RECT 1.49 1.5 1.69 6.06 ;
      RECT 1.445 1.4 1.735 1.6 ;
      RECT 1.445 5.96 1.735 6.16 ;
  END
END sudyn_eccd_ref

END LIBRARY
