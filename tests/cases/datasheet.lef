# Made-up macros for the datasheet's tests, sized but with no shapes.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sehlat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.280 BY 7.560 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END sehlat_1

MACRO kitlat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
  END EN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END kitlat_1

END LIBRARY
