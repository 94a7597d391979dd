VERSION 5.8 ;
MACRO GOOD_CELL
  CLASS CORE ;
  SIZE 0.5 BY 0.27 ;
END GOOD_CELL
MACRO BAD_CELL
  CLASS CORE ;
  SIZE 0.5 BY x0.27 ;
END BAD_CELL
MACRO SHORT_CELL
  CLASS CORE ;
  SIZE 0.5 0.27 ;
END SHORT_CELL
MACRO EMPTY_CELL
  CLASS CORE ;
END EMPTY_CELL
END LIBRARY
