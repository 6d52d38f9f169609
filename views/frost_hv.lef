VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE frost_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END frost_hv_site

MACRO hv_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_inv_x1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE frost_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.995 0.625 2.02 ;
        RECT 0.335 2.02 0.85 2.18 ;
        RECT 0.335 2.18 0.625 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.69 1.215 1.575 ;
        RECT 0.815 1.575 1.215 1.785 ;
        RECT 1.055 1.785 1.215 2.415 ;
        RECT 0.815 2.415 1.215 2.625 ;
        RECT 1.055 2.625 1.215 4.36 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.74 0.385 4.89 ;
        RECT 0 4.89 1.44 5.19 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 1.44 0.15 ;
        RECT 0.225 0.15 0.385 1.29 ;
    END
  END VSS
END hv_inv_x1

END LIBRARY
