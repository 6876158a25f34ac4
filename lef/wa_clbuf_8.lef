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
        RECT 0.12 1.735 1.125 2.025 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 0.55 1.935 1 ;
        RECT 1.775 1 2.975 1.12 ;
        RECT 1.775 1.12 5.06 1.16 ;
        RECT 1.775 1.16 1.935 3.21 ;
        RECT 2.815 0.55 2.975 1 ;
        RECT 2.815 1.16 4.015 1.28 ;
        RECT 2.815 2.12 4.015 2.305 ;
        RECT 2.815 2.305 2.975 3.21 ;
        RECT 2.91 2.015 3.945 2.12 ;
        RECT 3.76 1.28 3.92 2.015 ;
        RECT 3.855 0.55 4.015 1 ;
        RECT 3.855 1 5.06 1.12 ;
        RECT 3.855 2.305 4.015 3.21 ;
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
      RECT 0.7 0.625 0.86 1.36 ;
      RECT 0.7 1.36 1.52 1.52 ;
      RECT 0.7 2.24 1.48 2.4 ;
      RECT 0.7 2.4 0.86 3.18 ;
      RECT 1.32 1.52 1.52 1.57 ;
      RECT 1.32 1.57 1.48 2.24 ;
      RECT 1.36 1.31 1.52 1.36 ;
  END
END wa_clbuf_8

END LIBRARY
