VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ubx_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 14400 29400 ) ;
PINS 4 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -420 ) ( 100 420 )
        + FIXED ( 5040 630 ) N ;
    - Y + NET Y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal4 ( -100 -420 ) ( 100 420 )
        + FIXED ( 9840 28770 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal5 ( -14400 -1000 ) ( 0 1000 )
        + LAYER Metal1 ( -160 -25160 ) ( 0 -24720 )
        + FIXED ( 14400 27360 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal5 ( -14400 -2000 ) ( 0 2000 )
        + FIXED ( 14400 14700 ) N ;
END PINS
END DESIGN
