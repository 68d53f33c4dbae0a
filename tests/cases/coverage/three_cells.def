VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN three_cells ;
UNITS DISTANCE MICRONS 1000 ;
PROPERTYDEFINITIONS
  COMPONENT origin STRING ;
END PROPERTYDEFINITIONS
DIEAREA ( 0 0 ) ( 40000 20000 ) ;
ROW ROW_0 CoreSite 0 0 N DO 83 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 83 BY 1 STEP 480 0 ;
TRACKS X 240 DO 83 STEP 480 LAYER Metal1 ;
COMPONENTS 3 ;
    - sense\_0 flare_sensor_s1 + PLACED ( 0 0 ) N ;
    - reg\[3\] sg13g2_inv_1
      + SOURCE NETLIST
      + PROPERTY origin "row 2 ; near the edge"
      + FIXED ( 30000 7560 ) N ;
    - _42_ sg13g2_inv_1 + SOURCE DIST + PLACED ( 3120 3780 ) FS ;
END COMPONENTS
PINS 1 ;
    - clear + NET clear + DIRECTION INPUT + USE SIGNAL
      + PLACED ( 0 10000 ) E ;
END PINS
NETS 1 ;
    - clear ( PIN clear ) ( sense\_0 CLR_N ) ;
END NETS
END DESIGN
