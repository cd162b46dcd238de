# LEF area edge cases
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO cell_sized STRING ;
  MACRO cell_property_only STRING ;
END PROPERTYDEFINITIONS

SITE core
  CLASS CORE ;
  SIZE 0.5 BY 3.0 ;
END core

MACRO cell_sized
  CLASS CORE ;
  # SIZE 9 BY 9 ;
  SIZE 1.5 BY 2.0;
  SITE core ;
  PIN A
    DIRECTION INPUT ;
  END A
END cell_sized

MACRO cell_tiny
  SIZE 0.001 BY 2.0 ;
END cell_tiny

MACRO cell_no_size
  CLASS CORE ;
END cell_no_size

MACRO cell_garbled
  SIZE 1.5x BY 2.0 ;
END cell_garbled

MACRO cell_zero
  SIZE 0 BY 2.0 ;
END cell_zero

MACRO cell_no_by
  SIZE 1.5 2.0 ;
END cell_no_by

MACRO cell_size_twice
  SIZE 1.5 BY 2.0 ;
  SIZE 1.5 BY 2.0 ;
END cell_size_twice

MACRO cell_defined_twice
  SIZE 1.5 BY 2.0 ;
END cell_defined_twice

MACRO cell_defined_twice
  SIZE 3.0 BY 2.0 ;
END cell_defined_twice

MACRO cell_open
  SIZE 1.5 BY 2.0 ;

END LIBRARY
