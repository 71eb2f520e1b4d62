# Test case: a NAND2 whose far edge is 15.005 um from the tap
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 46000 4760 ) ;
ROW ROW_0 axc7t 0 0 N DO 100 BY 1 STEP 460 0 ;
ROW ROW_1 axc7t 0 2380 FS DO 100 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - tap_0 case__tap_1 + FIRM ( 0 0 ) N ;
    - tap_1 case__tap_1 + FIRM ( 0 2380 ) FS ;
    - far case__nand2_1 + PLACED ( 14545 0 ) N ;
END COMPONENTS
END DESIGN
