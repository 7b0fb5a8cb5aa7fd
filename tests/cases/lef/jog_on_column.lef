# Test case written for tests/test_lef_pins.py from lef/nand2_1.lef; pin A jogs from column 1.68 to 2.16 um
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nand2_1 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE WardedSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.92 1.78 2.25 ;
        RECT 1.78 2 2.26 2.2 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 1.87 2.74 2.62 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.1 1.95 1.3 2.84 ;
        RECT 1.1 2.84 1.78 3.04 ;
        RECT 1.58 3.04 1.78 4.3 ;
        RECT 1.78 4.1 2.26 4.3 ;
        RECT 2.06 4.3 2.26 5.19 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 4.32 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 4.32 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.84 0 3.48 0.55 ;
      RECT 0.84 6.66 3.48 7.56 ;
      RECT 1.055 1.995 1.345 2.205 ;
      RECT 1.095 1.575 1.5 1.785 ;
      RECT 1.095 1.785 1.305 1.995 ;
      RECT 1.29 1.155 1.5 1.365 ;
      RECT 1.3 4.82 1.46 7.56 ;
      RECT 1.315 1.02 1.475 1.62 ;
      RECT 1.535 1.995 1.665 2.205 ;
      RECT 1.64 4.195 1.9 4.405 ;
      RECT 1.665 1.915 1.915 2.125 ;
      RECT 1.665 2.125 1.875 4.405 ;
      RECT 1.68 1.915 1.94 2.125 ;
      RECT 2.015 4.935 2.305 5.145 ;
      RECT 2.055 5.355 2.265 5.565 ;
      RECT 2.055 5.775 2.265 5.985 ;
      RECT 2.08 4.82 2.24 6.1 ;
      RECT 2.38 1.915 2.64 2.125 ;
      RECT 2.405 1.915 2.785 2.125 ;
      RECT 2.42 4.195 2.68 4.405 ;
      RECT 2.445 2.125 2.655 4.405 ;
      RECT 2.845 0 3.005 1.62 ;
      RECT 2.86 4.82 3.02 7.56 ;
  END
END nand2_1

END LIBRARY
