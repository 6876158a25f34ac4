VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wa_clbuf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wa_clbuf_8 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3614 LAYER Metal1 ;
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
        RECT 1.775 0.55 1.935 1 ;
        RECT 1.775 1 3.44 1.115 ;
        RECT 1.775 1.115 5.06 1.16 ;
        RECT 1.775 1.16 1.935 3.21 ;
        RECT 2.815 0.55 2.975 1 ;
        RECT 2.815 2.12 4.015 2.28 ;
        RECT 2.815 2.28 2.975 3.21 ;
        RECT 3.255 1.16 3.945 1.405 ;
        RECT 3.76 0.96 4.015 1 ;
        RECT 3.76 1 5.06 1.115 ;
        RECT 3.76 1.405 3.92 2.12 ;
        RECT 3.855 0.55 4.015 0.96 ;
        RECT 3.855 2.28 4.015 3.21 ;
        RECT 4.9 0.55 5.06 1 ;
        RECT 4.9 1.16 5.06 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.18 2.92 0.34 3.56 ;
        RECT 1.25 2.61 1.41 3.56 ;
        RECT 2.295 2.61 2.455 3.56 ;
        RECT 3.335 2.61 3.495 3.56 ;
        RECT 4.38 2.61 4.54 3.56 ;
        RECT 5.42 2.61 5.58 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.18 0.22 0.34 0.885 ;
        RECT 1.25 0.22 1.41 0.81 ;
        RECT 2.295 0.22 2.455 0.81 ;
        RECT 3.335 0.22 3.495 0.81 ;
        RECT 4.38 0.22 4.54 0.81 ;
        RECT 5.42 0.22 5.58 0.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.625 0.86 1.08 ;
      RECT 0.7 1.08 1.52 1.24 ;
      RECT 0.7 2.2 1.52 2.36 ;
      RECT 0.7 2.36 0.86 3.18 ;
      RECT 1.36 1.24 1.52 2.2 ;
  END
END wa_clbuf_8

END LIBRARY
