# Written by slat.leaf --site from tech/template.yaml; do not edit.
VERSION 5.8 ;

SITE SlatSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END SlatSite

END LIBRARY
