# ----------------------------------------------------------------------------
# skcell7t_site.lef  Row site of the skcell7t library
# ----------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE skcell7t_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 2.38 ;
END skcell7t_site

END LIBRARY
