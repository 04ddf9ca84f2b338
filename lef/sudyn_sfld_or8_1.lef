VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sudyn_sfld_or8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sudyn_sfld_or8_1 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X ;
  SITE sudyn_dh ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.715 0.4 0.965 0.76 ;
        RECT 0.715 3.02 0.965 3.38 ;
        RECT 0.695 1.94 2.755 2.15 ;
    END
  END Y
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.41 5.475 3.025 5.685 ;
    END
  END CLK
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 6.255 0.8 6.465 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 5.865 1.31 6.075 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 6.255 1.82 6.465 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 5.865 2.33 6.075 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.41 6.255 3.025 6.465 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.095 1.82 1.305 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 2.33 2.33 2.54 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.095 2.84 1.305 ;
    END
  END A7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.25 3.02 0.41 3.78 ;
        RECT 1.27 3.02 1.43 3.78 ;
        RECT 2.8 3.02 2.96 3.78 ;
        RECT 2.29 3.78 2.45 4.54 ;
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
        RECT 1.27 0 1.43 0.76 ;
        RECT 2.29 0 2.45 0.76 ;
        RECT 0.76 6.8 0.92 7.56 ;
        RECT 1.78 6.8 1.94 7.56 ;
        RECT 2.8 6.8 2.96 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.735 0.4 1.985 0.76 ;
      RECT 2.245 3.02 2.495 3.38 ;
      RECT 2.755 0.4 3.005 0.76 ;
      RECT 0.455 1.55 3.025 1.76 ;
      RECT 0.205 6.8 0.455 7.16 ;
      RECT 1.225 6.8 1.475 7.16 ;
      RECT 2.245 6.8 2.495 7.16 ;
      RECT 2.755 4.18 3.005 4.54 ;
      RECT 2.225 5.02 3.025 5.23 ;
    LAYER Metal2 ;
      RECT 0.74 0.47 0.94 3.31 ;
      RECT 1.76 0.47 1.96 1.655 ;
      RECT 1.715 1.555 2.005 1.755 ;
      RECT 2.27 1.655 2.47 3.31 ;
      RECT 2.225 1.555 2.515 1.755 ;
      RECT 2.78 4.25 2.98 5.125 ;
      RECT 2.735 5.025 3.025 5.225 ;
      RECT 2.27 5.125 2.47 7.16 ;
      RECT 2.225 5.025 2.515 5.225 ;
      RECT 0.185 6.915 2.515 7.115 ;
      RECT 2.78 0.47 2.98 5.125 ;
      RECT 2.735 5.025 3.025 5.225 ;
  END
END sudyn_sfld_or8_1

END LIBRARY
