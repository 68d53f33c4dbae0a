VERSION 5.8 ;
DESIGN near_first ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 40000 ) ;
COMPONENTS 3 ;
    - sensor_b flare_sensor_s1 + PLACED ( 40000 0 ) N ;
    - sensor_a flare_sensor_s1 + PLACED ( 0 0 ) N ;
    - _1_ sg13g2_inv_1 + PLACED ( 30000 0 ) N ;
END COMPONENTS
END DESIGN
