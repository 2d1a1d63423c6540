# sc_fine: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sc_fine
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN sc_fine 0 0 ;
    SIZE 12.890 BY 8.475 ;
    SYMMETRY X Y ;
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.000 3.780 12.890 4.180 ;
        END
    END B
    PIN BN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal2 ;
        RECT 0.000 1.030 12.890 1.430 ;
        END
    END BN
    PIN N
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 9.295 0.030 10.935 8.475 ;
        END
    END N
    PIN P
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 1.955 0.030 3.595 8.475 ;
        END
    END P
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 0.030 12.890 0.810 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 2.225 1.030 2.685 1.960 ;
        RECT 10.205 1.030 10.665 1.960 ;
        RECT 1.125 0.810 1.385 3.340 ;
        RECT 11.505 0.810 11.765 3.340 ;
        RECT 4.265 1.720 5.395 1.980 ;
        RECT 4.995 1.980 5.395 2.360 ;
        RECT 6.110 1.530 6.270 2.360 ;
        RECT 4.995 2.360 6.270 2.650 ;
        RECT 4.995 2.650 5.395 2.705 ;
        RECT 6.110 2.650 6.270 3.480 ;
        RECT 7.495 1.720 8.625 1.980 ;
        RECT 6.620 1.530 6.780 2.360 ;
        RECT 7.495 1.980 7.895 2.360 ;
        RECT 6.620 2.360 7.895 2.650 ;
        RECT 7.495 2.650 7.895 2.705 ;
        RECT 6.620 2.650 6.780 3.480 ;
        RECT 0.610 3.780 1.010 4.180 ;
        RECT 6.245 3.780 6.645 4.180 ;
        RECT 11.880 3.780 12.280 4.180 ;
        RECT 1.055 4.500 1.455 4.900 ;
        RECT 11.435 4.500 11.835 4.900 ;
        LAYER Metal2 ;
        RECT 4.995 2.305 5.395 2.705 ;
        RECT 7.495 2.305 7.895 2.705 ;
        RECT 0.610 3.780 1.010 4.180 ;
        RECT 6.245 3.780 6.645 4.180 ;
        RECT 11.880 3.780 12.280 4.180 ;
        RECT 1.055 4.500 1.455 4.900 ;
        RECT 11.435 4.500 11.835 4.900 ;
        LAYER Metal3 ;
        RECT 4.995 2.305 5.395 2.705 ;
        RECT 7.495 2.305 7.895 2.705 ;
        RECT 1.055 4.500 1.455 4.900 ;
        RECT 11.435 4.500 11.835 4.900 ;
        LAYER Metal4 ;
        RECT 4.995 2.305 5.395 2.705 ;
        RECT 7.495 2.305 7.895 2.705 ;
        RECT 1.055 4.500 1.455 4.900 ;
        RECT 11.435 4.500 11.835 4.900 ;
        LAYER Metal5 ;
        RECT 0.100 1.430 5.445 8.375 ;
        RECT 7.445 1.430 12.790 8.375 ;
    END
END sc_fine

END LIBRARY
