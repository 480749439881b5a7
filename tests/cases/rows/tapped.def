# One row from 9.6 to 105.6 um, tapped at both ends and every 38.4 um
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 115200 18480 ) ;
ROW ROW_0 mt_site 9600 9240 N DO 200 BY 1 STEP 480 0 ;
TRACKS X 480 DO 220 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 250 STEP 420 LAYER Metal1 ;
COMPONENTS 4 ;
    - TAP_0 mt_tap + SOURCE DIST + FIXED ( 9600 9240 ) N ;
    - TAP_1 mt_tap + SOURCE DIST + FIXED ( 48000 9240 ) N ;
    - TAP_2 mt_tap + SOURCE DIST + FIXED ( 86400 9240 ) N ;
    - TAP_3 mt_tap + SOURCE DIST + FIXED ( 104640 9240 ) N ;
END COMPONENTS
END DESIGN
