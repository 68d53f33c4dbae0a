VERSION 5.8 ;
DESIGN neighbours ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 11340 ) ;
ROW ROW_0 CoreSite 0 0 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 100 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 9 ;
    - _1_ sg13g2_nand2_1 + PLACED ( 2880 0 ) N ;
    - sense_a flare_sensor_s1 + FIXED ( 4800 0 ) N ;
    - sense_b flare_sensor_s3 + FIXED ( 22560 0 ) N ;
    - FILLER_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 32640 0 ) N ;
    - DECAP_0 sg13g2_decap_4 + SOURCE DIST + PLACED ( 7680 3780 ) FS ;
    - sense_c flare_sensor_s2 + FIXED ( 9600 3780 ) FS ;
    - _2_ sg13g2_inv_1 + PLACED ( 26400 3780 ) FS ;
    - sense_d flare_sensor_s1 + FIXED ( 0 7560 ) N ;
    - _3_ sg13g2_inv_1 + PLACED ( 17760 7560 ) N ;
END COMPONENTS
END DESIGN
