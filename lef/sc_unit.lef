# sc_unit: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sc_unit
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN sc_unit 0 0 ;
    SIZE 9.600 BY 14.080 ;
    SYMMETRY X Y ;
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.000 9.080 9.600 9.480 ;
        END
    END B
    PIN N
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 6.240 0.030 8.760 13.620 ;
        END
    END N
    PIN P
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 0.840 0.030 3.360 13.620 ;
        END
    END P
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 12.840 9.600 13.620 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 0.030 9.600 0.810 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 2.570 0.810 2.830 1.760 ;
        RECT 6.770 0.810 7.030 1.760 ;
        RECT 1.150 1.480 1.550 1.880 ;
        RECT 8.050 1.480 8.450 1.880 ;
        RECT 3.350 6.130 3.750 6.185 ;
        RECT 4.400 3.880 4.690 6.185 ;
        RECT 3.350 6.185 4.690 6.475 ;
        RECT 3.350 6.475 3.750 6.530 ;
        RECT 4.400 6.475 4.690 8.780 ;
        RECT 4.910 3.880 5.200 6.185 ;
        RECT 5.850 6.130 6.250 6.185 ;
        RECT 4.910 6.185 6.250 6.475 ;
        RECT 5.850 6.475 6.250 6.530 ;
        RECT 4.910 6.475 5.200 8.780 ;
        RECT 1.670 9.080 2.070 9.480 ;
        RECT 2.945 9.080 3.345 9.480 ;
        RECT 4.600 9.080 5.000 9.480 ;
        RECT 6.255 9.080 6.655 9.480 ;
        RECT 7.530 9.080 7.930 9.480 ;
        RECT 2.500 11.920 2.900 12.320 ;
        RECT 6.700 11.920 7.100 12.320 ;
        RECT 1.200 11.980 1.500 12.840 ;
        RECT 8.100 11.980 8.400 12.840 ;
        RECT 0.930 13.620 1.770 13.810 ;
        RECT 7.830 13.620 8.670 13.810 ;
        LAYER Metal2 ;
        RECT 1.150 1.480 1.550 1.880 ;
        RECT 8.050 1.480 8.450 1.880 ;
        RECT 3.350 6.130 3.750 6.530 ;
        RECT 5.850 6.130 6.250 6.530 ;
        RECT 1.670 9.080 2.070 9.480 ;
        RECT 2.945 9.080 3.345 9.480 ;
        RECT 4.600 9.080 5.000 9.480 ;
        RECT 6.255 9.080 6.655 9.480 ;
        RECT 7.530 9.080 7.930 9.480 ;
        RECT 2.500 11.920 2.900 12.320 ;
        RECT 6.700 11.920 7.100 12.320 ;
        LAYER Metal3 ;
        RECT 1.150 1.480 1.550 1.880 ;
        RECT 8.050 1.480 8.450 1.880 ;
        RECT 3.350 6.130 3.750 6.530 ;
        RECT 5.850 6.130 6.250 6.530 ;
        RECT 2.500 11.920 2.900 12.320 ;
        RECT 6.700 11.920 7.100 12.320 ;
        LAYER Metal4 ;
        RECT 1.150 1.480 1.550 1.880 ;
        RECT 8.050 1.480 8.450 1.880 ;
        RECT 3.350 6.130 3.750 6.530 ;
        RECT 5.850 6.130 6.250 6.530 ;
        RECT 2.500 11.920 2.900 12.320 ;
        RECT 6.700 11.920 7.100 12.320 ;
        LAYER Metal5 ;
        RECT 0.100 1.430 4.100 12.640 ;
        RECT 5.500 1.430 9.500 12.640 ;
    END
END sc_unit

END LIBRARY
