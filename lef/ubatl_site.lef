VERSION 5.7 ;
SITE ubatl_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END ubatl_site
END LIBRARY
