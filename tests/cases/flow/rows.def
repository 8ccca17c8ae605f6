VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 29280 22680 ) ;
ROW ROW_0 PRAWLSite 4320 7560 N DO 43 BY 1 STEP 480 0 ;
COMPONENTS 8 ;
    - t0 TAP + FIXED ( 4320 7560 ) N ;
    - f0 FILL_4 + PLACED ( 4800 7560 ) N ;
    - u1 INV_1 + PLACED ( 6720 7560 ) N ;
    - u2 BUF_2 + PLACED ( 8640 7560 ) N ;
    - f1 FILL_4 + PLACED ( 12480 7560 ) N ;
    - f2 FILL_4 + PLACED ( 14400 7560 ) N ;
    - f3 FILL_4 + PLACED ( 16320 7560 ) N ;
    - u3 CLKBUF_4 + PLACED ( 18240 7560 ) N ;
END COMPONENTS
END DESIGN
