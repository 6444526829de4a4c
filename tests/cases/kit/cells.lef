VERSION 5.7 ;
MACRO case_inv_10
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END case_inv_10
MACRO case_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END case_inv_1
MACRO case_tie_1
  CLASS CORE ;
  FOREIGN case_tie_1 ;
END case_tie_1
MACRO case_buf_1
  CLASS CORE ;
  SIZE 1.380 BY two ;
END case_buf_1
END LIBRARY
