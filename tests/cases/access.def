VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN access ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 8640 3780 ) ;
TRACKS X 0 DO 21 STEP 420 LAYER Metal2 ;
TRACKS Y 0 DO 9 STEP 420 LAYER Metal2 ;
COMPONENTS 2 ;
    - plain wa_rbuf_2 + FIXED ( 0 0 ) N ;
    - turned wa_rbuf_2 + FIXED ( 5760 0 ) FN ;
END COMPONENTS
NETS 4 ;
    - a_on ( plain A ) + USE SIGNAL
      + ROUTED Metal2 ( 420 1880 ) ( * 3500 )
      NEW Metal1 ( 420 1880 ) Via1_XY ;
    - x_off ( plain X ) + USE SIGNAL
      + ROUTED Metal2 ( 500 1400 ) ( * 3500 )
      NEW Metal1 ( 500 1400 ) Via1_XY ;
    - a_turned ( turned A ) + USE SIGNAL
      + ROUTED Metal2 ( 7980 1880 ) ( * 3500 )
      NEW Metal1 ( 7980 1880 ) Via1_YY ;
    - x_turned ( turned X ) + USE SIGNAL
      + ROUTED Metal2 ( 420 1400 ) ( * 3500 )
      NEW Metal1 ( 420 1400 ) Via1_XY ;
END NETS
END DESIGN
