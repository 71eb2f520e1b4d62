# Test case: a component with no placement
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 46000 4760 ) ;
ROW ROW_0 axc7t 0 0 N DO 100 BY 1 STEP 460 0 ;
ROW ROW_1 axc7t 0 2380 FS DO 100 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - tap_0 case__tap_1 + FIRM ( 0 0 ) N ;
    - loose case__nand2_1 ;
END COMPONENTS
END DESIGN
