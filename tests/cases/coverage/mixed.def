VERSION 5.8 ;
DESIGN mixed ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 40000 ) ;
COMPONENTS 5 ;
    - s_one flare_sensor_s1 + PLACED ( 0 0 ) N ;
    - s_two_a flare_sensor_s2 + PLACED ( 20000 0 ) N ;
    - s_two_b flare_sensor_s2 + COVER ( 0 3780 ) FS ;
    - s_three flare_sensor_s3 + FIXED ( 40000 0 ) N ;
    - _1_ sg13g2_inv_1 + PLACED ( 60000 7560 ) N ;
END COMPONENTS
END DESIGN
