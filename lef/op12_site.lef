# written by optal.views.lef
VERSION 5.7 ;
SITE op12
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END op12

END LIBRARY
