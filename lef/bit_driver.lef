# bit_driver: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bit_driver
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN bit_driver 0 0 ;
    SIZE 8.200 BY 7.970 ;
    SYMMETRY X Y ;
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.240 2.660 7.960 3.060 ;
        END
    END B
    PIN BN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal2 ;
        RECT 1.820 2.660 7.960 3.060 ;
        END
    END BN
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER Metal1 ;
        RECT 0.240 6.730 7.960 7.730 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.240 0.030 7.960 0.810 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 1.310 0.810 1.470 2.260 ;
        RECT 2.330 0.810 2.490 2.260 ;
        RECT 3.350 0.810 3.510 2.260 ;
        RECT 4.370 0.810 4.530 2.260 ;
        RECT 5.390 0.810 5.550 2.260 ;
        RECT 6.410 0.810 6.570 2.260 ;
        RECT 7.430 0.810 7.590 2.260 ;
        RECT 0.540 2.660 0.940 3.060 ;
        RECT 1.820 1.210 1.980 2.660 ;
        RECT 2.840 1.210 3.000 2.660 ;
        RECT 3.860 1.210 4.020 2.660 ;
        RECT 4.880 1.210 5.040 2.660 ;
        RECT 5.900 1.210 6.060 2.660 ;
        RECT 6.920 1.210 7.080 2.660 ;
        RECT 1.820 2.660 7.080 3.060 ;
        RECT 1.820 3.060 1.980 6.130 ;
        RECT 2.840 3.060 3.000 6.130 ;
        RECT 3.860 3.060 4.020 6.130 ;
        RECT 4.880 3.060 5.040 6.130 ;
        RECT 5.900 3.060 6.060 6.130 ;
        RECT 6.920 3.060 7.080 6.130 ;
        RECT 1.310 3.460 1.470 6.730 ;
        RECT 2.330 3.460 2.490 6.730 ;
        RECT 3.350 3.460 3.510 6.730 ;
        RECT 4.370 3.460 4.530 6.730 ;
        RECT 5.390 3.460 5.550 6.730 ;
        RECT 6.410 3.460 6.570 6.730 ;
        RECT 7.430 3.460 7.590 6.730 ;
        LAYER Metal2 ;
        RECT 0.540 2.660 0.940 3.060 ;
    END
END bit_driver

END LIBRARY
