VERSION 5.8 ;
DESIGN mixed ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 40000 ) ;
ROW ROW_0 CoreSite 0 0 N DO 250 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 250 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 250 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - s_one flare_sensor_s1 + PLACED ( 0 0 ) N ;
    - s_two_a flare_sensor_s2 + PLACED ( 20000 0 ) N ;
    - s_two_b flare_sensor_s2 + COVER ( 0 3780 ) FS ;
    - s_three flare_sensor_s3 + FIXED ( 40000 0 ) N ;
    - _1_ sg13g2_inv_1 + PLACED ( 60000 7560 ) N ;
END COMPONENTS
END DESIGN
