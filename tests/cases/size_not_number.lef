# ----------------------------------------------------------------------
# size_not_number.lef    A site size given in words
# ----------------------------------------------------------------------
VERSION 5.7 ;

SITE CoreSite
  CLASS CORE ;
  SIZE 0.5 BY tall ;
END CoreSite

END LIBRARY
