# sc_unit: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sc_unit
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN sc_unit 0 0 ;
    SIZE 10.780 BY 8.475 ;
    SYMMETRY X Y ;
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.000 7.650 10.780 8.050 ;
        END
    END B
    PIN BN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal2 ;
        RECT 0.000 1.030 10.780 1.430 ;
        END
    END BN
    PIN N
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 7.130 0.030 9.940 8.475 ;
        END
    END N
    PIN P
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 0.840 0.030 3.650 8.475 ;
        END
    END P
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 0.030 10.780 0.810 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 1.170 1.030 1.630 1.960 ;
        RECT 9.150 1.030 9.610 1.960 ;
        RECT 3.210 1.720 4.340 1.980 ;
        RECT 3.940 1.980 4.340 4.295 ;
        RECT 5.055 1.530 5.215 4.295 ;
        RECT 3.940 4.295 5.215 4.585 ;
        RECT 3.940 4.585 4.340 4.640 ;
        RECT 5.055 4.585 5.215 7.350 ;
        RECT 6.440 1.720 7.570 1.980 ;
        RECT 5.565 1.530 5.725 4.295 ;
        RECT 6.440 1.980 6.840 4.295 ;
        RECT 5.565 4.295 6.840 4.585 ;
        RECT 6.440 4.585 6.840 4.640 ;
        RECT 5.565 4.585 5.725 7.350 ;
        RECT 5.190 7.650 5.590 8.050 ;
        LAYER Metal2 ;
        RECT 3.940 4.240 4.340 4.640 ;
        RECT 6.440 4.240 6.840 4.640 ;
        RECT 5.190 7.650 5.590 8.050 ;
        LAYER Metal3 ;
        RECT 3.940 4.240 4.340 4.640 ;
        RECT 6.440 4.240 6.840 4.640 ;
        LAYER Metal4 ;
        RECT 3.940 4.240 4.340 4.640 ;
        RECT 6.440 4.240 6.840 4.640 ;
        LAYER Metal5 ;
        RECT 0.100 1.430 4.390 8.375 ;
        RECT 6.390 1.430 10.680 8.375 ;
    END
END sc_unit

END LIBRARY
