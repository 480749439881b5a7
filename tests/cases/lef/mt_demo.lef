# Expected abstract of the demo cell that tests/test_lef.py draws
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mt_demo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mt_demo 0 0 ;
  SIZE 0.960 BY 4.620 ;
  SYMMETRY X Y ;
  SITE mt_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 2.000 0.300 2.600 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.200 0.800 3.500 ;
        RECT 0.600 3.300 0.900 3.500 ;
    END
  END Y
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
        RECT 0.200 -0.150 0.400 1.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 3.800 0.700 4.100 ;
    LAYER Metal2 ;
      RECT 0.100 3.000 0.500 3.200 ;
  END
END mt_demo

END LIBRARY
