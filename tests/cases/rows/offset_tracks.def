# Metal1 tracks from y = 0.14 um and the row at 9.38 um, 22 pitches above the first track
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 115200 18620 ) ;
ROW ROW_0 mt_site 9600 9380 N DO 200 BY 1 STEP 480 0 ;
TRACKS X 480 DO 220 STEP 480 LAYER Metal2 ;
TRACKS Y 140 DO 250 STEP 420 LAYER Metal1 ;
COMPONENTS 4 ;
    - TAP_0 mt_tap + SOURCE DIST + FIXED ( 9600 9380 ) N ;
    - TAP_1 mt_tap + SOURCE DIST + FIXED ( 48000 9380 ) N ;
    - TAP_2 mt_tap + SOURCE DIST + FIXED ( 86400 9380 ) N ;
    - TAP_3 mt_tap + SOURCE DIST + FIXED ( 104640 9380 ) N ;
END COMPONENTS
END DESIGN
