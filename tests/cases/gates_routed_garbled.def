VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pair ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 10000 ) ;
COMPONENTS 5 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - FILLER_0_2 sg13g2_fill_1 + SOURCE DIST
      + PLACED ( 960 0 ) N ;
    - _2_ + PLACED ( 1440 0 ) N
    - _3_ sg13g2_inv_1 + PLACED ( 2400 0 ) N ;
    - mid\[0\]$_NAND_ sg13g2_nand2_1 + PLACED ( 3360 0 ) N ;
END COMPONENTS
END DESIGN
