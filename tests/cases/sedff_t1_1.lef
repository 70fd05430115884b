# Made-up macro of sedff_t1_1 for the datasheet's tests, sized but with
# no shapes.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sedff_t1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 12.960 BY 7.560 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
  END CK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
  END SE
  PIN SEB
    DIRECTION INPUT ;
    USE SIGNAL ;
  END SEB
  PIN SCI_PDH
    DIRECTION INPUT ;
    USE SIGNAL ;
  END SCI_PDH
  PIN SCI_NDH
    DIRECTION INPUT ;
    USE SIGNAL ;
  END SCI_NDH
  PIN CNF
    DIRECTION INPUT ;
    USE SIGNAL ;
  END CNF
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q
  PIN SCO_PDH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END SCO_PDH
  PIN SCO_NDH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END SCO_NDH
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END sedff_t1_1

END LIBRARY
