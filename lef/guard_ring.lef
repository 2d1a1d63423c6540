# guard_ring: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN guard_ring 0 0 ;
    SIZE 10.680 BY 19.860 ;
    SYMMETRY X Y ;
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.030 0.030 10.650 0.810 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 0.030 0.810 0.810 19.050 ;
        RECT 9.870 0.810 10.650 19.050 ;
        RECT 0.030 19.050 10.650 19.830 ;
    END
END guard_ring

END LIBRARY
