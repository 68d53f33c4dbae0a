VERSION 5.8 ;
DESIGN no_components ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 40000 ) ;
END DESIGN
