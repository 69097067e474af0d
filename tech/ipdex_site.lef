# ----------------------------------------------------------------------
# ipdex_site.lef   Row site of the Ipdex library
# ----------------------------------------------------------------------

VERSION 5.7 ;

SITE ipdex_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ipdex_site

END LIBRARY
