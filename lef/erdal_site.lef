VERSION 5.8 ;

SITE erdal_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 17.640 ;
END erdal_site

END LIBRARY
