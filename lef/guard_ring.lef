# guard_ring: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN guard_ring 0 0 ;
    SIZE 21.620 BY 21.620 ;
    SYMMETRY X Y ;
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.030 0.030 21.590 0.810 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 0.030 0.810 0.810 20.810 ;
        RECT 20.810 0.810 21.590 20.810 ;
        RECT 0.030 20.810 21.590 21.590 ;
    END
END guard_ring

END LIBRARY
