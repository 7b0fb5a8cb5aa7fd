# Test case written for tests/test_lef_pins.py from lef/inv_1.lef; a RECT of pin A garbled
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_1 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE WardedSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 1.87 1.78 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 0.32 1.78 1.41 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.32 3.36 7.8 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.36 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0 2.66 0.55 ;
      RECT 0.7 6.66 2.66 7.56 ;
      RECT 1.185 0 1.345 1.62 ;
      RECT 1.21 4.82 1.37 7.56 ;
      RECT 1.535 1.155 2.2 1.365 ;
      RECT 1.535 1.915 1.825 2.125 ;
      RECT 1.55 1.915 1.81 2.125 ;
      RECT 1.55 4.195 1.81 4.405 ;
      RECT 1.575 2.125 1.785 4.405 ;
      RECT 1.965 1.365 2.175 1.575 ;
      RECT 1.965 1.575 2.265 1.785 ;
      RECT 1.965 4.515 2.055 5.145 ;
      RECT 1.965 5.355 2.175 5.565 ;
      RECT 1.965 5.775 2.175 5.985 ;
      RECT 1.99 2.415 2.055 4.515 ;
      RECT 1.99 4.82 2.15 6.1 ;
      RECT 2.015 1.02 2.175 1.62 ;
      RECT 2.055 1.785 2.175 5.145 ;
      RECT 2.175 1.785 2.2 4.725 ;
      RECT 2.2 1.785 2.265 2.625 ;
  END
END inv_1

END LIBRARY
