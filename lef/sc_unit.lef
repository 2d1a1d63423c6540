# sc_unit: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sc_unit
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN sc_unit 0 0 ;
    SIZE 10.880 BY 11.590 ;
    SYMMETRY X Y ;
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.000 7.650 10.880 8.050 ;
        END
    END B
    PIN N
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 7.180 0.030 10.040 11.130 ;
        END
    END N
    PIN P
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 0.840 0.030 3.700 11.130 ;
        END
    END P
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 10.350 10.880 11.130 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 0.030 10.880 0.810 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 1.790 5.930 2.190 6.330 ;
        RECT 8.690 5.930 9.090 6.330 ;
        RECT 3.210 0.810 3.470 7.210 ;
        RECT 7.410 0.810 7.670 7.210 ;
        RECT 3.990 4.240 4.390 4.295 ;
        RECT 5.105 1.530 5.265 4.295 ;
        RECT 3.990 4.295 5.265 4.585 ;
        RECT 3.990 4.585 4.390 4.640 ;
        RECT 5.105 4.585 5.265 7.350 ;
        RECT 5.615 1.530 5.775 4.295 ;
        RECT 6.490 4.240 6.890 4.295 ;
        RECT 5.615 4.295 6.890 4.585 ;
        RECT 6.490 4.585 6.890 4.640 ;
        RECT 5.615 4.585 5.775 7.350 ;
        RECT 2.235 7.650 2.635 8.050 ;
        RECT 3.585 7.650 3.985 8.050 ;
        RECT 5.240 7.650 5.640 8.050 ;
        RECT 6.895 7.650 7.295 8.050 ;
        RECT 8.245 7.650 8.645 8.050 ;
        RECT 3.140 8.370 3.540 8.770 ;
        RECT 7.340 8.370 7.740 8.770 ;
        RECT 1.860 9.490 2.120 10.350 ;
        RECT 8.760 9.490 9.020 10.350 ;
        RECT 1.570 11.130 2.410 11.320 ;
        RECT 8.470 11.130 9.310 11.320 ;
        LAYER Metal2 ;
        RECT 3.990 4.240 4.390 4.640 ;
        RECT 6.490 4.240 6.890 4.640 ;
        RECT 1.790 5.930 2.190 6.330 ;
        RECT 8.690 5.930 9.090 6.330 ;
        RECT 2.235 7.650 2.635 8.050 ;
        RECT 3.585 7.650 3.985 8.050 ;
        RECT 5.240 7.650 5.640 8.050 ;
        RECT 6.895 7.650 7.295 8.050 ;
        RECT 8.245 7.650 8.645 8.050 ;
        RECT 3.140 8.370 3.540 8.770 ;
        RECT 7.340 8.370 7.740 8.770 ;
        LAYER Metal3 ;
        RECT 3.990 4.240 4.390 4.640 ;
        RECT 6.490 4.240 6.890 4.640 ;
        RECT 1.790 5.930 2.190 6.330 ;
        RECT 8.690 5.930 9.090 6.330 ;
        RECT 3.140 8.370 3.540 8.770 ;
        RECT 7.340 8.370 7.740 8.770 ;
        LAYER Metal4 ;
        RECT 3.990 4.240 4.390 4.640 ;
        RECT 6.490 4.240 6.890 4.640 ;
        RECT 1.790 5.930 2.190 6.330 ;
        RECT 8.690 5.930 9.090 6.330 ;
        RECT 3.140 8.370 3.540 8.770 ;
        RECT 7.340 8.370 7.740 8.770 ;
        LAYER Metal5 ;
        RECT 0.100 1.430 4.440 10.150 ;
        RECT 6.440 1.430 10.780 10.150 ;
    END
END sc_unit

END LIBRARY
