VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sized_cell
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END sized_cell
MACRO unsized_cell
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
END unsized_cell
MACRO bad_size_cell
  CLASS CORE ;
  SIZE 1.380 BY ;
END bad_size_cell
END LIBRARY
