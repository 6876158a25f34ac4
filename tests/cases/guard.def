VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN guard ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 3780 ) ;
COMPONENTS 2 ;
    - u1 wa_rbuf_2 + PLACED ( 0 0 ) N ;
    - u2 wa_ckbuf_4 + PLACED ( 5760 0 ) N ;
END COMPONENTS
NETS 1 ;
    - n1 ( u1 X ) ( u2 A ) + USE SIGNAL ;
END NETS
END DESIGN
