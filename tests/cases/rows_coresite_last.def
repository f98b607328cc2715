VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows_coresite_last ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 33600 ) ;
ROW ROW_0 bd33_site 4800 6720 N DO 80 BY 1 STEP 480 0 ;
ROW ROW_1 bd33_site 4800 13440 FS DO 80 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 4800 20160 N DO 80 BY 1 STEP 480 0 ;
END DESIGN
