# sc_fine: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sc_fine
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN sc_fine 0 0 ;
    SIZE 9.500 BY 14.080 ;
    SYMMETRY X Y ;
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.000 7.240 9.500 7.640 ;
        END
    END B
    PIN N
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 6.605 0.030 8.245 13.620 ;
        END
    END N
    PIN P
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 1.255 0.030 2.895 13.620 ;
        END
    END P
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 12.840 9.500 13.620 ;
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
        RECT 2.520 0.810 2.780 1.760 ;
        RECT 6.720 0.810 6.980 1.760 ;
        RECT 1.100 1.480 1.500 1.880 ;
        RECT 8.000 1.480 8.400 1.880 ;
        RECT 3.300 6.130 3.700 6.185 ;
        RECT 4.350 5.720 4.640 6.185 ;
        RECT 3.300 6.185 4.640 6.475 ;
        RECT 3.300 6.475 3.700 6.530 ;
        RECT 4.350 6.475 4.640 6.940 ;
        RECT 4.860 5.720 5.150 6.185 ;
        RECT 5.800 6.130 6.200 6.185 ;
        RECT 4.860 6.185 6.200 6.475 ;
        RECT 5.800 6.475 6.200 6.530 ;
        RECT 4.860 6.475 5.150 6.940 ;
        RECT 1.620 7.240 2.020 7.640 ;
        RECT 2.895 7.240 3.295 7.640 ;
        RECT 4.550 7.240 4.950 7.640 ;
        RECT 6.205 7.240 6.605 7.640 ;
        RECT 7.480 7.240 7.880 7.640 ;
        RECT 2.450 11.920 2.850 12.320 ;
        RECT 6.650 11.920 7.050 12.320 ;
        RECT 1.150 11.980 1.450 12.840 ;
        RECT 8.050 11.980 8.350 12.840 ;
        RECT 0.880 13.620 1.720 13.810 ;
        RECT 7.780 13.620 8.620 13.810 ;
        LAYER Metal2 ;
        RECT 1.100 1.480 1.500 1.880 ;
        RECT 8.000 1.480 8.400 1.880 ;
        RECT 3.300 6.130 3.700 6.530 ;
        RECT 5.800 6.130 6.200 6.530 ;
        RECT 1.620 7.240 2.020 7.640 ;
        RECT 2.895 7.240 3.295 7.640 ;
        RECT 4.550 7.240 4.950 7.640 ;
        RECT 6.205 7.240 6.605 7.640 ;
        RECT 7.480 7.240 7.880 7.640 ;
        RECT 2.450 11.920 2.850 12.320 ;
        RECT 6.650 11.920 7.050 12.320 ;
        LAYER Metal3 ;
        RECT 1.100 1.480 1.500 1.880 ;
        RECT 8.000 1.480 8.400 1.880 ;
        RECT 3.300 6.130 3.700 6.530 ;
        RECT 5.800 6.130 6.200 6.530 ;
        RECT 2.450 11.920 2.850 12.320 ;
        RECT 6.650 11.920 7.050 12.320 ;
        LAYER Metal4 ;
        RECT 1.100 1.480 1.500 1.880 ;
        RECT 8.000 1.480 8.400 1.880 ;
        RECT 3.300 6.130 3.700 6.530 ;
        RECT 5.800 6.130 6.200 6.530 ;
        RECT 2.450 11.920 2.850 12.320 ;
        RECT 6.650 11.920 7.050 12.320 ;
        LAYER Metal5 ;
        RECT 0.100 1.430 4.050 12.640 ;
        RECT 5.450 1.430 9.400 12.640 ;
    END
END sc_fine

END LIBRARY
