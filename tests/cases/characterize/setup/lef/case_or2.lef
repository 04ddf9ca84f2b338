VERSION 5.8 ;
MACRO case_or2
  CLASS CORE ;
  SIZE 2.88 BY 7.56 ;
END case_or2
END LIBRARY
