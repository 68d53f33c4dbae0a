VERSION 5.8 ;
DESIGN no_cell ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 40000 ) ;
COMPONENTS 3 ;
    - sense flare_sensor_s1 + PLACED ( 0 0 ) N ;
    - FILLER_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 18240 0 ) N ;
    - DECAP_0 sg13g2_decap_4 + SOURCE DIST + PLACED ( 18720 0 ) N ;
END COMPONENTS
END DESIGN
