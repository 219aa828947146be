VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO CLKSWITCH
  FOREIGN CLKSWITCH 0 0 ;
  CLASS BLOCK ;
  SIZE 47.04 BY 26.88 ;
  PIN I0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  15.74 26.16 15.94 26.88 ;
    END
  END I0
  PIN I1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  28.22 0 28.42 0.72 ;
    END
  END I1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 12.92 0.72 13.12 ;
    END
  END S
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  46.32 14.6 47.04 14.8 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT  42.32 3.92 43.12 22.96 ;
        RECT  3.92 3.92 4.72 22.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT  40.92 5.32 41.72 21.56 ;
        RECT  5.32 5.32 6.12 21.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
     RECT  0 0 47.04 26.88 ;
    LAYER Metal2 ;
     RECT  0 0 47.04 26.88 ;
    LAYER Metal3 ;
     RECT  0 0 47.04 26.88 ;
    LAYER Metal4 ;
     RECT  0 0 47.04 26.88 ;
  END
END CLKSWITCH
END LIBRARY
