# written by epstick.platform from epstick/template.py
VERSION 5.7 ;
SITE unitep12
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END unitep12
END LIBRARY
