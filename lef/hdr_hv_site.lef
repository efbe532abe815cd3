# ---------------------------------------------------------------------------
# hdr_hv_site.lef  --  placement site of the HV library
# ---------------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE hdr_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.96 BY 5.88 ;
END hdr_hv_site

END LIBRARY
