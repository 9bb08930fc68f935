# ----------------------------------------------------------------------
# macro_no_end.lef    A macro that is never closed
# ----------------------------------------------------------------------
VERSION 5.7 ;

SITE CoreSite
  CLASS CORE ;
  SIZE 0.5 BY 4 ;
END CoreSite

MACRO glean_open
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1 BY 4 ;
  SITE CoreSite ;

END LIBRARY
