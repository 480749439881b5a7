VERSION 5.8 ;
DESIGN rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 5000 ) ;
COMPONENTS 3 ;
    - tap_0 mt_tap + PLACED ( 0 0 ) N ;
    - inv_0 mt_inv_4 + PLACED ( 960
    - tap_1 mt_tap + PLACED ( 5760 0 ) N ;
END COMPONENTS
END DESIGN
