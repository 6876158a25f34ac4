VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN access ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 8640 3780 ) ;
ROW ROW_0 CoreSite 0 0 N DO 18 BY 1 STEP 480 0 ;
TRACKS X 420 DO 20 STEP 420 LAYER Metal1 ;
TRACKS Y 420 DO 8 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 17 STEP 480 LAYER Metal2 ;
TRACKS Y 480 DO 7 STEP 480 LAYER Metal2 ;
VIAS 1 ;
    - VIAGEN12_0 + VIARULE Via1_GEN + CUTSIZE 190 190 + LAYERS Metal1 Via1 Metal2
      + CUTSPACING 220 220 + ENCLOSURE 10 50 10 50 ;
END VIAS
COMPONENTS 2 ;
    - plain wa_access + FIXED ( 0 0 ) N ;
    - turned wa_access + FIXED ( 5760 0 ) FN ;
END COMPONENTS
NETS 4 ;
    - a_plain ( plain A ) + USE SIGNAL
      + ROUTED Metal2 ( 480 1680 ) ( * 3360 )
      NEW Metal1 ( 480 1680 ) Via1_XY
      NEW Metal2 ( 965 1680 ) ( * 3360 )
      NEW Metal1 ( 965 1680 ) Via1_YX
      NEW Metal2 ( 960 1685 ) ( * 3360 )
      NEW Metal1 ( 960 1685 ) Via1_XY ;
    - x_plain ( plain X ) + USE SIGNAL
      + ROUTED Metal2 ( 1920 840 ) ( * 3360 )
      NEW Metal1 ( 1920 840 ) Via1_XY
      NEW Metal2 ( 1920 840 ) RECT ( -100 -360 100 360 )
      NEW Metal2 ( 2400 845 ) ( * 3360 0 )
      NEW Metal1 ( 2400 845 ) VIAGEN12_0
      NEW Metal2 ( 2400 3360 ) Via2_YX ;
    - a_turned ( turned A ) + USE SIGNAL
      + ROUTED Metal2 ( 8160 1680 ) ( * 3360 )
      NEW Metal1 ( 8160 1680 ) Via1_YY ;
    - x_turned ( turned X ) + USE SIGNAL
      + ROUTED Metal2 ( 7680 840 ) ( * 3360 )
      NEW Metal1 ( 7680 840 ) Via1_XY ;
END NETS
END DESIGN
