VERSION 5.8 ;
DESIGN left_out ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 40000 ) ;
ROW ROW_0 CoreSite 0 0 N DO 250 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 250 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 250 BY 1 STEP 480 0 ;
COMPONENTS 7 ;
    - sense flare_sensor_s1 + PLACED ( 0 0 ) N ;
    - _1_ sg13g2_inv_1 + PLACED ( 18240 7560 ) N ;
    - FILLER_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 100000 0 ) N ;
    - DECAP_0 sg13g2_decap_4 + SOURCE DIST + PLACED ( 101000 0 ) N ;
    - ANTENNA_0 sg13g2_antennanp + PLACED ( 90000 0 ) N ;
    - TAP_0 welltap + FIXED ( 95000 0 ) N ;
    - ram memory_block + FIXED ( 60000 20000 ) N ;
END COMPONENTS
END DESIGN
