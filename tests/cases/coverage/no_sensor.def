VERSION 5.8 ;
DESIGN no_sensor ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 40000 ) ;
COMPONENTS 2 ;
    - _1_ sg13g2_inv_1 + PLACED ( 18240 7560 ) N ;
    - _2_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
