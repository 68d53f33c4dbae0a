VERSION 5.8 ;
DESIGN orientations ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 40000 ) ;
ROW ROW_0 CoreSite 0 0 N DO 250 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 250 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 250 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - sense_e flare_sensor_s3 + PLACED ( 90000 3780 ) E ;
    - sense_fs_1 flare_sensor_s1 + PLACED ( 0 3780 ) FS ;
    - sense_n flare_sensor_s1 + PLACED ( 0 0 ) N ;
    - sense_fn flare_sensor_s2 + PLACED ( 30000 7560 ) FN ;
    - sense_fs_2 flare_sensor_s1 + PLACED ( 40000 3780 ) FS ;
    - _1_ sg13g2_inv_1 + PLACED ( 60000 0 ) N ;
END COMPONENTS
END DESIGN
