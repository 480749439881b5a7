VERSION 5.8 ;
MACRO odd
  CLASS CORE ;
  # SIZE 9 BY 9 ; in a comment is not read
  SIZE 1.92 BY 4.62 ;
END odd
END LIBRARY
