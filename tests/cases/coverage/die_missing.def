VERSION 5.8 ;
DESIGN die_missing ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 CoreSite 0 0 N DO 250 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 250 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 250 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - sense flare_sensor_s1 + PLACED ( 0 0 ) N ;
    - _1_ sg13g2_inv_1 + PLACED ( 18240 7560 ) N ;
END COMPONENTS
END DESIGN
