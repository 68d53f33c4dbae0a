VERSION 5.8 ;
DESIGN row_step_y ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 40000 ) ;
ROW ROW_0 CoreSite 0 0 N DO 250 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 20000 3780 E DO 1 BY 5 STEP 0 479 ;
COMPONENTS 2 ;
    - sense flare_sensor_s1 + PLACED ( 0 0 ) N ;
    - _1_ sg13g2_inv_1 + PLACED ( 18240 7560 ) N ;
END COMPONENTS
END DESIGN
