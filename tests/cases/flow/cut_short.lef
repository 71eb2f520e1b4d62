# Test case: cut short between two macros
VERSION 5.7 ;
BUSBITCHARS "[]" ;

SITE axc7t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END axc7t

MACRO case__nand2_1
  CLASS CORE ;
  FOREIGN case__nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE axc7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.275 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 0.935 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.175 1.745 0.345 1.990 ;
  END
END case__nand2_1

MACRO case__tap_1
  CLASS CORE WELLTAP ;
  SIZE 0.920 BY 2.380 ;
  SITE axc7t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
END case__tap_1

