# ----------------------------------------------------------------------
# statement_not_ended.lef    A statement with no closing semicolon
# ----------------------------------------------------------------------
VERSION 5.7 ;

SITE CoreSite
  CLASS CORE ;
  SIZE 0.5 BY 4 ;
END CoreSite

MACRO glean_open
  CLASS CORE ;
  SIZE 1 BY 4 ;
  FOREIGN glean_open 0 0
END glean_open

END LIBRARY
