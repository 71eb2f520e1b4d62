VERSION 5.7 ;
MACRO case__nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 2.380 ;
  SITE axc7t ;
END case__nand2_1
END LIBRARY
