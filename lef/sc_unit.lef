# sc_unit: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sc_unit
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN sc_unit 0 0 ;
    SIZE 11.000 BY 10.670 ;
    SYMMETRY X Y ;
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.000 6.730 11.000 7.130 ;
        END
    END B
    PIN N
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 7.240 0.030 10.160 10.210 ;
        END
    END N
    PIN P
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 0.840 0.030 3.760 10.210 ;
        END
    END P
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 9.430 11.000 10.210 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 0.030 11.000 0.810 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 1.850 5.010 2.250 5.410 ;
        RECT 8.750 5.010 9.150 5.410 ;
        RECT 3.270 0.810 3.530 6.290 ;
        RECT 7.470 0.810 7.730 6.290 ;
        RECT 4.050 3.780 4.450 3.835 ;
        RECT 5.165 1.530 5.325 3.835 ;
        RECT 4.050 3.835 5.325 4.125 ;
        RECT 4.050 4.125 4.450 4.180 ;
        RECT 5.165 4.125 5.325 6.430 ;
        RECT 5.675 1.530 5.835 3.835 ;
        RECT 6.550 3.780 6.950 3.835 ;
        RECT 5.675 3.835 6.950 4.125 ;
        RECT 6.550 4.125 6.950 4.180 ;
        RECT 5.675 4.125 5.835 6.430 ;
        RECT 2.295 6.730 2.695 7.130 ;
        RECT 3.645 6.730 4.045 7.130 ;
        RECT 5.300 6.730 5.700 7.130 ;
        RECT 6.955 6.730 7.355 7.130 ;
        RECT 8.305 6.730 8.705 7.130 ;
        RECT 3.200 7.450 3.600 7.850 ;
        RECT 7.400 7.450 7.800 7.850 ;
        RECT 1.920 8.570 2.180 9.430 ;
        RECT 8.820 8.570 9.080 9.430 ;
        RECT 1.630 10.210 2.470 10.400 ;
        RECT 8.530 10.210 9.370 10.400 ;
        LAYER Metal2 ;
        RECT 4.050 3.780 4.450 4.180 ;
        RECT 6.550 3.780 6.950 4.180 ;
        RECT 1.850 5.010 2.250 5.410 ;
        RECT 8.750 5.010 9.150 5.410 ;
        RECT 2.295 6.730 2.695 7.130 ;
        RECT 3.645 6.730 4.045 7.130 ;
        RECT 5.300 6.730 5.700 7.130 ;
        RECT 6.955 6.730 7.355 7.130 ;
        RECT 8.305 6.730 8.705 7.130 ;
        RECT 3.200 7.450 3.600 7.850 ;
        RECT 7.400 7.450 7.800 7.850 ;
        LAYER Metal3 ;
        RECT 4.050 3.780 4.450 4.180 ;
        RECT 6.550 3.780 6.950 4.180 ;
        RECT 1.850 5.010 2.250 5.410 ;
        RECT 8.750 5.010 9.150 5.410 ;
        RECT 3.200 7.450 3.600 7.850 ;
        RECT 7.400 7.450 7.800 7.850 ;
        LAYER Metal4 ;
        RECT 4.050 3.780 4.450 4.180 ;
        RECT 6.550 3.780 6.950 4.180 ;
        RECT 1.850 5.010 2.250 5.410 ;
        RECT 8.750 5.010 9.150 5.410 ;
        RECT 3.200 7.450 3.600 7.850 ;
        RECT 7.400 7.450 7.800 7.850 ;
        LAYER Metal5 ;
        RECT 0.100 1.430 4.500 9.230 ;
        RECT 6.500 1.430 10.900 9.230 ;
    END
END sc_unit

END LIBRARY
