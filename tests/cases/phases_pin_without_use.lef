# ----------------------------------------------------------------------
# phases_pin_without_use.lef    Cell whose pin B has no USE
# ----------------------------------------------------------------------
VERSION 5.7 ;

MACRO phases_pin_without_use
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.5 0.86 2.2 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 2.5 0.86 2.9 ;
    END
  END B
END phases_pin_without_use

END LIBRARY
