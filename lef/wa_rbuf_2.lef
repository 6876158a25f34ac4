VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wa_rbuf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wa_rbuf_2 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 2.24 1.065 2.245 ;
        RECT 0.2 2.245 0.56 2.4 ;
        RECT 0.2 2.4 0.36 3.28 ;
        RECT 0.375 1.955 2.24 1.96 ;
        RECT 0.375 1.96 1.065 2.24 ;
        RECT 0.88 1.8 2.24 1.955 ;
        RECT 2.08 1.75 2.24 1.8 ;
        RECT 2.08 1.96 2.24 2.01 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.115 1.56 1.15 ;
        RECT 0.375 1.15 1.535 1.16 ;
        RECT 0.375 1.16 1.065 1.405 ;
        RECT 0.88 1 1.56 1.115 ;
        RECT 1.35 0.86 1.56 1 ;
        RECT 1.35 2.27 1.56 2.56 ;
        RECT 1.375 0.55 1.535 0.86 ;
        RECT 1.375 2.56 1.535 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 0.815 2.61 0.975 3.56 ;
        RECT 1.935 2.61 2.095 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.815 0.22 0.975 0.81 ;
        RECT 1.935 0.22 2.095 0.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.655 1.31 1.815 1.36 ;
      RECT 1.655 1.36 2.68 1.52 ;
      RECT 1.655 1.52 1.815 1.57 ;
      RECT 2.52 0.55 2.68 1.36 ;
      RECT 2.52 1.52 2.68 3.28 ;
    LAYER Metal2 ;
      RECT 1.355 0.86 1.555 2.56 ;
  END
END wa_rbuf_2

END LIBRARY
