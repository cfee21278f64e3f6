# ebtaper_hvsite, written by tools/site_lef.tcl from template/hv_template.tcl; do not edit
VERSION 5.7 ;
SITE ebtaper_hvsite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 7.560 ;
END ebtaper_hvsite
END LIBRARY
