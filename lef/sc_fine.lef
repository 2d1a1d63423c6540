# sc_fine: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sc_fine
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN sc_fine 0 0 ;
    SIZE 9.500 BY 7.770 ;
    SYMMETRY X Y ;
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.000 3.830 9.500 4.230 ;
        END
    END B
    PIN N
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 6.755 0.030 8.395 7.310 ;
        END
    END N
    PIN P
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 1.105 0.030 2.745 7.310 ;
        END
    END P
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 6.530 9.500 7.310 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 0.030 9.500 0.810 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 1.100 2.110 1.500 2.510 ;
        RECT 8.000 2.110 8.400 2.510 ;
        RECT 2.520 0.810 2.780 3.390 ;
        RECT 6.720 0.810 6.980 3.390 ;
        RECT 3.300 2.355 3.700 2.410 ;
        RECT 4.415 1.580 4.575 2.410 ;
        RECT 3.300 2.410 4.575 2.700 ;
        RECT 3.300 2.700 3.700 2.755 ;
        RECT 4.415 2.700 4.575 3.530 ;
        RECT 4.925 1.580 5.085 2.410 ;
        RECT 5.800 2.355 6.200 2.410 ;
        RECT 4.925 2.410 6.200 2.700 ;
        RECT 5.800 2.700 6.200 2.755 ;
        RECT 4.925 2.700 5.085 3.530 ;
        RECT 1.545 3.830 1.945 4.230 ;
        RECT 2.895 3.830 3.295 4.230 ;
        RECT 4.550 3.830 4.950 4.230 ;
        RECT 6.205 3.830 6.605 4.230 ;
        RECT 7.555 3.830 7.955 4.230 ;
        RECT 2.450 4.550 2.850 4.950 ;
        RECT 6.650 4.550 7.050 4.950 ;
        RECT 1.170 5.670 1.430 6.530 ;
        RECT 8.070 5.670 8.330 6.530 ;
        RECT 0.880 7.310 1.720 7.500 ;
        RECT 7.780 7.310 8.620 7.500 ;
        LAYER Metal2 ;
        RECT 1.100 2.110 1.500 2.510 ;
        RECT 8.000 2.110 8.400 2.510 ;
        RECT 3.300 2.355 3.700 2.755 ;
        RECT 5.800 2.355 6.200 2.755 ;
        RECT 1.545 3.830 1.945 4.230 ;
        RECT 2.895 3.830 3.295 4.230 ;
        RECT 4.550 3.830 4.950 4.230 ;
        RECT 6.205 3.830 6.605 4.230 ;
        RECT 7.555 3.830 7.955 4.230 ;
        RECT 2.450 4.550 2.850 4.950 ;
        RECT 6.650 4.550 7.050 4.950 ;
        LAYER Metal3 ;
        RECT 1.100 2.110 1.500 2.510 ;
        RECT 8.000 2.110 8.400 2.510 ;
        RECT 3.300 2.355 3.700 2.755 ;
        RECT 5.800 2.355 6.200 2.755 ;
        RECT 2.450 4.550 2.850 4.950 ;
        RECT 6.650 4.550 7.050 4.950 ;
        LAYER Metal4 ;
        RECT 1.100 2.110 1.500 2.510 ;
        RECT 8.000 2.110 8.400 2.510 ;
        RECT 3.300 2.355 3.700 2.755 ;
        RECT 5.800 2.355 6.200 2.755 ;
        RECT 2.450 4.550 2.850 4.950 ;
        RECT 6.650 4.550 7.050 4.950 ;
        LAYER Metal5 ;
        RECT 0.100 1.430 3.750 6.330 ;
        RECT 5.750 1.430 9.400 6.330 ;
    END
END sc_fine

END LIBRARY
