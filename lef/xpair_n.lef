# xpair_n: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xpair_n
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN xpair_n 0 0 ;
    SIZE 49.280 BY 21.110 ;
    SYMMETRY X Y ;
    PIN OUTN
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 25.460 3.630 28.840 18.730 ;
        END
    END OUTN
    PIN OUTP
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 20.440 3.630 23.820 18.730 ;
        END
    END OUTP
    PIN TAIL
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 21.620 10.180 27.660 12.180 ;
        END
    END TAIL
    PIN VBN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal2 ;
        RECT 0.220 0.050 49.060 0.650 ;
        END
    END VBN
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 19.330 1.280 29.950 2.060 ;
        LAYER Metal1 ;
        RECT 19.330 20.300 29.950 21.080 ;
        LAYER Metal1 ;
        RECT 19.330 2.060 20.110 20.300 ;
        LAYER Metal1 ;
        RECT 29.170 2.060 29.950 20.300 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 0.220 0.000 0.680 0.500 ;
        RECT 48.600 0.000 49.060 0.500 ;
        RECT 21.920 2.390 22.500 3.410 ;
        RECT 23.540 3.050 24.120 3.410 ;
        RECT 25.160 3.050 25.740 3.410 ;
        RECT 26.780 2.390 27.360 3.410 ;
        RECT 20.110 3.050 21.180 9.880 ;
        RECT 22.130 3.630 22.290 3.730 ;
        RECT 22.065 3.730 22.355 6.450 ;
        RECT 22.130 6.450 22.290 9.880 ;
        RECT 23.750 3.630 23.910 7.060 ;
        RECT 23.685 7.060 23.975 9.780 ;
        RECT 23.750 9.780 23.910 9.880 ;
        RECT 25.370 3.630 25.530 7.060 ;
        RECT 25.305 7.060 25.595 9.780 ;
        RECT 25.370 9.780 25.530 9.880 ;
        RECT 26.990 3.630 27.150 3.730 ;
        RECT 26.925 3.730 27.215 6.450 ;
        RECT 26.990 6.450 27.150 9.880 ;
        RECT 28.100 3.050 29.170 9.880 ;
        RECT 0.220 10.760 0.680 11.260 ;
        RECT 48.600 10.760 49.060 11.260 ;
        RECT 22.130 12.480 22.290 15.910 ;
        RECT 22.065 15.910 22.355 18.630 ;
        RECT 22.130 18.630 22.290 18.730 ;
        RECT 23.750 12.480 23.910 12.580 ;
        RECT 23.685 12.580 23.975 15.300 ;
        RECT 23.750 15.300 23.910 18.730 ;
        RECT 25.370 12.480 25.530 12.580 ;
        RECT 25.305 12.580 25.595 15.300 ;
        RECT 25.370 15.300 25.530 18.730 ;
        RECT 26.990 12.480 27.150 15.910 ;
        RECT 26.925 15.910 27.215 18.630 ;
        RECT 26.990 18.630 27.150 18.730 ;
        RECT 21.620 3.630 21.780 10.180 ;
        RECT 22.640 3.630 22.800 10.180 ;
        RECT 23.240 3.630 23.400 10.180 ;
        RECT 24.260 3.630 24.420 10.180 ;
        RECT 24.860 3.630 25.020 10.180 ;
        RECT 25.880 3.630 26.040 10.180 ;
        RECT 26.480 3.630 26.640 10.180 ;
        RECT 27.500 3.630 27.660 10.180 ;
        RECT 21.620 10.180 27.660 12.180 ;
        RECT 21.620 12.180 21.780 18.730 ;
        RECT 22.640 12.180 22.800 18.730 ;
        RECT 23.240 12.180 23.400 18.730 ;
        RECT 24.260 12.180 24.420 18.730 ;
        RECT 24.860 12.180 25.020 18.730 ;
        RECT 25.880 12.180 26.040 18.730 ;
        RECT 26.480 12.180 26.640 18.730 ;
        RECT 27.500 12.180 27.660 18.730 ;
        RECT 20.110 12.480 21.180 19.310 ;
        RECT 23.540 18.950 24.120 19.310 ;
        RECT 25.160 18.950 25.740 19.310 ;
        RECT 28.100 12.480 29.170 19.310 ;
        RECT 21.920 18.950 22.500 19.970 ;
        RECT 26.780 18.950 27.360 19.970 ;
        LAYER Metal2 ;
        RECT 0.220 0.000 0.680 0.050 ;
        RECT 48.600 0.000 49.060 0.050 ;
        RECT 22.065 3.730 22.355 6.450 ;
        RECT 26.925 3.730 27.215 6.450 ;
        RECT 23.685 7.060 23.975 9.780 ;
        RECT 25.305 7.060 25.595 9.780 ;
        RECT 0.220 10.760 0.680 11.260 ;
        RECT 48.600 10.760 49.060 11.260 ;
        RECT 21.620 10.180 27.660 12.180 ;
        RECT 23.685 12.580 23.975 15.300 ;
        RECT 25.305 12.580 25.595 15.300 ;
        RECT 22.065 15.910 22.355 18.630 ;
        RECT 26.925 15.910 27.215 18.630 ;
        RECT 17.900 2.390 27.360 2.750 ;
        RECT 17.900 2.750 18.900 18.950 ;
        RECT 17.900 18.950 25.740 19.310 ;
        RECT 23.540 3.050 31.380 3.410 ;
        RECT 30.380 3.410 31.380 19.610 ;
        RECT 21.920 19.610 31.380 19.970 ;
        LAYER Metal3 ;
        RECT 22.065 3.730 22.355 6.450 ;
        RECT 26.925 3.730 27.215 6.450 ;
        RECT 23.685 7.060 23.975 9.780 ;
        RECT 25.305 7.060 25.595 9.780 ;
        RECT 0.220 10.760 0.680 11.260 ;
        RECT 48.600 10.760 49.060 11.260 ;
        RECT 17.900 10.180 18.900 12.180 ;
        RECT 30.380 10.180 31.380 12.180 ;
        RECT 23.685 12.580 23.975 15.300 ;
        RECT 25.305 12.580 25.595 15.300 ;
        RECT 22.065 15.910 22.355 18.630 ;
        RECT 26.925 15.910 27.215 18.630 ;
        LAYER Metal4 ;
        RECT 22.065 3.730 22.355 6.450 ;
        RECT 26.925 3.730 27.215 6.450 ;
        RECT 23.685 7.060 23.975 9.780 ;
        RECT 25.305 7.060 25.595 9.780 ;
        RECT 0.220 10.760 0.680 11.260 ;
        RECT 48.600 10.760 49.060 11.260 ;
        RECT 17.900 10.180 18.900 12.180 ;
        RECT 30.380 10.180 31.380 12.180 ;
        RECT 23.685 12.580 23.975 15.300 ;
        RECT 25.305 12.580 25.595 15.300 ;
        RECT 22.065 15.910 22.355 18.630 ;
        RECT 26.925 15.910 27.215 18.630 ;
        LAYER Metal5 ;
        RECT 21.550 3.730 27.730 6.450 ;
        RECT 21.550 7.060 26.110 9.780 ;
        RECT 23.170 12.580 27.730 15.300 ;
        RECT 21.550 15.910 27.730 18.630 ;
        RECT 1.700 3.580 16.900 10.180 ;
        RECT 1.700 10.180 18.900 10.760 ;
        RECT 0.220 10.760 18.900 11.260 ;
        RECT 1.700 11.260 18.900 12.180 ;
        RECT 1.700 12.180 16.900 18.780 ;
        RECT 32.380 3.580 47.580 10.180 ;
        RECT 30.380 10.180 47.580 10.760 ;
        RECT 30.380 10.760 49.060 11.260 ;
        RECT 30.380 11.260 47.580 12.180 ;
        RECT 32.380 12.180 47.580 18.780 ;
        LAYER TopMetal1 ;
        RECT 2.370 4.250 16.230 9.180 ;
        RECT 2.370 9.180 20.440 13.180 ;
        RECT 2.370 13.180 16.230 18.110 ;
        RECT 33.050 4.250 46.910 9.180 ;
        RECT 28.840 9.180 46.910 13.180 ;
        RECT 33.050 13.180 46.910 18.110 ;
    END
END xpair_n

END LIBRARY
