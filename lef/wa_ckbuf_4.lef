VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wa_ckbuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wa_ckbuf_4 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2782 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 1.065 1.825 ;
        RECT 0.4 1.51 0.56 1.535 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.855 0.55 2.015 1 ;
        RECT 1.855 1 2.48 1.115 ;
        RECT 1.855 1.115 3.105 1.15 ;
        RECT 1.855 1.15 2.985 1.16 ;
        RECT 1.855 2.12 3.105 2.28 ;
        RECT 1.855 2.28 2.015 3.21 ;
        RECT 2.295 1.16 2.985 1.405 ;
        RECT 2.81 0.96 3.105 1.115 ;
        RECT 2.81 1.405 2.97 2.12 ;
        RECT 2.945 0.55 3.105 0.96 ;
        RECT 2.945 2.28 3.105 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.19 2.99 0.35 3.56 ;
        RECT 1.31 2.61 1.47 3.56 ;
        RECT 2.4 2.61 2.56 3.56 ;
        RECT 3.49 2.61 3.65 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.19 0.22 0.35 0.795 ;
        RECT 1.31 0.22 1.47 0.81 ;
        RECT 2.4 0.22 2.56 0.81 ;
        RECT 3.49 0.22 3.65 0.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.735 0.535 0.895 1.16 ;
      RECT 0.735 1.16 1.6 1.32 ;
      RECT 0.735 2.12 1.6 2.28 ;
      RECT 0.735 2.28 0.895 3.25 ;
      RECT 1.44 1.32 1.6 2.12 ;
  END
END wa_ckbuf_4

END LIBRARY
