# A is wide and long enough for both Via1 pads at y = 1.26 and 1.68
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO qa_both
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN qa_both 0 0 ;
  SIZE 0.960 BY 4.620 ;
  SYMMETRY X Y ;
  SITE mt_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.000 0.760 1.900 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.470 0.960 4.770 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 0.960 0.150 ;
    END
  END VSS
END qa_both

END LIBRARY
