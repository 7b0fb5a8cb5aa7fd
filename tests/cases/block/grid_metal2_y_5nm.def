VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tmr_counter ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86880 98280 ) ;
ROW ROW_0 WardedSite 7680 7560 N DO 149 BY 1 STEP 480 0 ;
ROW ROW_1 WardedSite 7680 15120 FS DO 149 BY 1 STEP 480 0 ;
ROW ROW_2 WardedSite 7680 22680 N DO 149 BY 1 STEP 480 0 ;
ROW ROW_3 WardedSite 7680 30240 FS DO 149 BY 1 STEP 480 0 ;
ROW ROW_4 WardedSite 7680 37800 N DO 149 BY 1 STEP 480 0 ;
ROW ROW_5 WardedSite 7680 45360 FS DO 149 BY 1 STEP 480 0 ;
ROW ROW_6 WardedSite 7680 52920 N DO 149 BY 1 STEP 480 0 ;
ROW ROW_7 WardedSite 7680 60480 FS DO 149 BY 1 STEP 480 0 ;
ROW ROW_8 WardedSite 7680 68040 N DO 149 BY 1 STEP 480 0 ;
ROW ROW_9 WardedSite 7680 75600 FS DO 149 BY 1 STEP 480 0 ;
ROW ROW_10 WardedSite 7680 83160 N DO 149 BY 1 STEP 480 0 ;
TRACKS X 240 DO 181 STEP 480 LAYER Metal1 ;
TRACKS Y 420 DO 233 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 181 STEP 480 LAYER Metal2 ;
TRACKS Y 425 DO 233 STEP 420 LAYER Metal2 ;
TRACKS X 240 DO 181 STEP 480 LAYER Metal3 ;
TRACKS Y 420 DO 233 STEP 420 LAYER Metal3 ;
TRACKS X 240 DO 181 STEP 480 LAYER Metal4 ;
TRACKS Y 420 DO 233 STEP 420 LAYER Metal4 ;
TRACKS X 240 DO 181 STEP 480 LAYER Metal5 ;
TRACKS Y 420 DO 233 STEP 420 LAYER Metal5 ;
TRACKS X 1640 DO 26 STEP 3280 LAYER TopMetal1 ;
TRACKS Y 1640 DO 30 STEP 3280 LAYER TopMetal1 ;
END DESIGN
