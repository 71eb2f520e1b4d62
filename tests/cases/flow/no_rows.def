# Test case: no ROW
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 46000 4760 ) ;
COMPONENTS 1 ;
    - tap_0 case__tap_1 + FIRM ( 0 0 ) N ;
END COMPONENTS
END DESIGN
