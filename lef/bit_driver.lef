# bit_driver: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bit_driver
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN bit_driver 0 0 ;
    SIZE 11.260 BY 8.000 ;
    SYMMETRY X Y ;
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.240 2.650 11.020 3.050 ;
        END
    END B
    PIN BN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal2 ;
        RECT 1.820 2.650 11.020 3.050 ;
        END
    END BN
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER Metal1 ;
        RECT 0.240 6.760 11.020 7.760 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.240 0.030 11.020 0.810 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 1.310 0.810 1.470 2.250 ;
        RECT 2.330 0.810 2.490 2.250 ;
        RECT 3.350 0.810 3.510 2.250 ;
        RECT 4.370 0.810 4.530 2.250 ;
        RECT 5.390 0.810 5.550 2.250 ;
        RECT 6.410 0.810 6.570 2.250 ;
        RECT 7.430 0.810 7.590 2.250 ;
        RECT 8.450 0.810 8.610 2.250 ;
        RECT 9.470 0.810 9.630 2.250 ;
        RECT 10.490 0.810 10.650 2.250 ;
        RECT 0.540 2.650 0.940 3.050 ;
        RECT 1.820 1.210 1.980 2.650 ;
        RECT 2.840 1.210 3.000 2.650 ;
        RECT 3.860 1.210 4.020 2.650 ;
        RECT 4.880 1.210 5.040 2.650 ;
        RECT 5.900 1.210 6.060 2.650 ;
        RECT 6.920 1.210 7.080 2.650 ;
        RECT 7.940 1.210 8.100 2.650 ;
        RECT 8.960 1.210 9.120 2.650 ;
        RECT 9.980 1.210 10.140 2.650 ;
        RECT 1.820 2.650 10.140 3.050 ;
        RECT 1.820 3.050 1.980 6.160 ;
        RECT 2.840 3.050 3.000 6.160 ;
        RECT 3.860 3.050 4.020 6.160 ;
        RECT 4.880 3.050 5.040 6.160 ;
        RECT 5.900 3.050 6.060 6.160 ;
        RECT 6.920 3.050 7.080 6.160 ;
        RECT 7.940 3.050 8.100 6.160 ;
        RECT 8.960 3.050 9.120 6.160 ;
        RECT 9.980 3.050 10.140 6.160 ;
        RECT 1.310 3.450 1.470 6.760 ;
        RECT 2.330 3.450 2.490 6.760 ;
        RECT 3.350 3.450 3.510 6.760 ;
        RECT 4.370 3.450 4.530 6.760 ;
        RECT 5.390 3.450 5.550 6.760 ;
        RECT 6.410 3.450 6.570 6.760 ;
        RECT 7.430 3.450 7.590 6.760 ;
        RECT 8.450 3.450 8.610 6.760 ;
        RECT 9.470 3.450 9.630 6.760 ;
        RECT 10.490 3.450 10.650 6.760 ;
        LAYER Metal2 ;
        RECT 0.540 2.650 0.940 3.050 ;
    END
END bit_driver

END LIBRARY
