VERSION 5.8 ;
DESIGN neighbour_twice ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 40000 ) ;
ROW ROW_0 CoreSite 0 0 N DO 250 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 250 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 250 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - sense flare_sensor_s1 + PLACED ( 4800 0 ) N ;
    - _1_ sg13g2_inv_1 + PLACED ( 3360 0 ) N ;
    - _2_ sg13g2_nand2_1 + PLACED ( 2880 0 ) N ;
END COMPONENTS
END DESIGN
