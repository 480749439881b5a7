VERSION 5.8 ;
MACRO odd
  CLASS CORE ;
END odd
END LIBRARY
