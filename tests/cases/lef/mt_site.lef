# Expected site of the row template in pcells/template.py
VERSION 5.8 ;

SITE mt_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.620 ;
END mt_site

END LIBRARY
