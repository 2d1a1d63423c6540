# tail_mirror: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tail_mirror
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN tail_mirror 0 0 ;
    SIZE 61.080 BY 36.700 ;
    SYMMETRY X Y ;
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal2 ;
        RECT 52.220 6.550 59.170 6.850 ;
        END
    END EN
    PIN IREF
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
        LAYER Metal2 ;
        RECT 4.520 6.000 56.225 6.300 ;
        END
    END IREF
    PIN TAIL
        DIRECTION OUTPUT ;
        USE ANALOG ;
        PORT
        LAYER Metal3 ;
        RECT 4.830 12.800 47.390 15.800 ;
        END
    END TAIL
    PIN VBN
        DIRECTION OUTPUT ;
        USE ANALOG ;
        PORT
        LAYER Metal2 ;
        RECT 25.665 31.600 54.220 31.900 ;
        END
    END VBN
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 35.200 61.080 36.700 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 0.000 61.080 3.000 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 27.510 12.800 47.390 15.800 ;
        RECT 55.935 32.700 56.225 33.000 ;
        RECT 56.000 33.000 56.160 34.250 ;
        RECT 57.435 32.150 57.725 32.450 ;
        RECT 57.500 32.450 57.660 34.250 ;
        RECT 55.870 34.500 56.170 34.800 ;
        RECT 57.370 34.500 57.670 34.800 ;
        RECT 55.490 33.250 55.650 35.200 ;
        RECT 56.990 33.250 57.150 35.200 ;
        RECT 58.810 34.730 59.650 35.200 ;
        RECT 27.760 22.800 28.020 23.100 ;
        RECT 27.810 23.100 27.970 31.350 ;
        RECT 25.730 23.350 25.890 31.600 ;
        RECT 25.665 31.600 25.955 31.900 ;
        RECT 21.890 23.350 22.050 31.600 ;
        RECT 22.770 23.350 22.930 31.600 ;
        RECT 21.890 31.600 22.930 35.200 ;
        RECT 23.370 23.350 23.530 35.200 ;
        RECT 24.850 23.350 25.010 35.200 ;
        RECT 27.210 23.350 27.370 35.200 ;
        RECT 28.690 23.350 28.850 35.200 ;
        RECT 29.290 23.350 29.450 31.600 ;
        RECT 30.170 23.350 30.330 31.600 ;
        RECT 29.290 31.600 30.330 35.200 ;
        RECT 26.330 23.350 26.490 31.600 ;
        RECT 26.265 31.600 26.555 31.900 ;
        RECT 25.610 22.800 26.610 23.100 ;
        RECT 24.200 22.800 24.460 23.100 ;
        RECT 24.250 23.100 24.410 31.350 ;
        RECT 28.670 6.550 28.830 12.800 ;
        RECT 29.830 6.550 29.990 12.800 ;
        RECT 30.990 6.550 31.150 12.800 ;
        RECT 27.510 6.550 27.670 12.800 ;
        RECT 27.290 6.000 27.870 6.300 ;
        RECT 28.470 6.000 29.030 6.300 ;
        RECT 29.630 6.000 30.190 6.300 ;
        RECT 30.790 6.000 31.350 6.300 ;
        RECT 3.070 3.000 3.810 6.300 ;
        RECT 3.070 6.300 3.230 12.550 ;
        RECT 3.650 6.300 3.810 12.550 ;
        RECT 4.250 3.000 4.410 12.550 ;
        RECT 5.410 3.000 5.570 12.550 ;
        RECT 6.570 3.000 6.730 12.550 ;
        RECT 7.730 3.000 7.890 12.550 ;
        RECT 8.890 3.000 9.050 12.550 ;
        RECT 10.050 3.000 10.210 12.550 ;
        RECT 11.210 3.000 11.370 12.550 ;
        RECT 12.370 3.000 12.530 12.550 ;
        RECT 13.530 3.000 13.690 12.550 ;
        RECT 14.690 3.000 14.850 12.550 ;
        RECT 15.850 3.000 16.010 12.550 ;
        RECT 17.010 3.000 17.170 12.550 ;
        RECT 18.170 3.000 18.330 12.550 ;
        RECT 19.330 3.000 19.490 12.550 ;
        RECT 20.490 3.000 20.650 12.550 ;
        RECT 21.650 3.000 21.810 12.550 ;
        RECT 22.810 3.000 22.970 12.550 ;
        RECT 23.970 3.000 24.130 12.550 ;
        RECT 25.150 3.000 25.310 12.550 ;
        RECT 25.680 6.000 25.940 6.300 ;
        RECT 25.730 6.300 25.890 12.550 ;
        RECT 26.910 3.000 27.070 12.550 ;
        RECT 28.090 3.000 28.250 12.550 ;
        RECT 29.250 3.000 29.410 12.550 ;
        RECT 30.410 3.000 30.570 12.550 ;
        RECT 31.570 3.000 31.730 12.550 ;
        RECT 26.330 6.550 26.490 12.800 ;
        RECT 26.265 12.800 26.555 13.100 ;
        RECT 4.830 6.550 4.990 12.800 ;
        RECT 5.990 6.550 6.150 12.800 ;
        RECT 7.150 6.550 7.310 12.800 ;
        RECT 8.310 6.550 8.470 12.800 ;
        RECT 9.470 6.550 9.630 12.800 ;
        RECT 10.630 6.550 10.790 12.800 ;
        RECT 11.790 6.550 11.950 12.800 ;
        RECT 12.950 6.550 13.110 12.800 ;
        RECT 14.110 6.550 14.270 12.800 ;
        RECT 15.270 6.550 15.430 12.800 ;
        RECT 16.430 6.550 16.590 12.800 ;
        RECT 17.590 6.550 17.750 12.800 ;
        RECT 18.750 6.550 18.910 12.800 ;
        RECT 19.910 6.550 20.070 12.800 ;
        RECT 21.070 6.550 21.230 12.800 ;
        RECT 22.230 6.550 22.390 12.800 ;
        RECT 23.390 6.550 23.550 12.800 ;
        RECT 24.550 6.550 24.710 12.800 ;
        RECT 4.830 12.800 24.710 15.800 ;
        RECT 4.590 6.000 5.190 6.300 ;
        RECT 5.790 6.000 6.350 6.300 ;
        RECT 6.950 6.000 7.510 6.300 ;
        RECT 8.110 6.000 8.670 6.300 ;
        RECT 9.270 6.000 9.830 6.300 ;
        RECT 10.430 6.000 10.990 6.300 ;
        RECT 11.590 6.000 12.150 6.300 ;
        RECT 12.750 6.000 13.310 6.300 ;
        RECT 13.910 6.000 14.470 6.300 ;
        RECT 15.070 6.000 15.630 6.300 ;
        RECT 16.230 6.000 16.790 6.300 ;
        RECT 17.390 6.000 17.950 6.300 ;
        RECT 18.550 6.000 19.110 6.300 ;
        RECT 19.710 6.000 20.270 6.300 ;
        RECT 20.870 6.000 21.430 6.300 ;
        RECT 22.030 6.000 22.590 6.300 ;
        RECT 23.190 6.000 23.750 6.300 ;
        RECT 24.350 6.000 24.930 6.300 ;
        RECT 26.160 6.000 26.690 6.300 ;
        RECT 36.790 6.550 36.950 12.800 ;
        RECT 37.950 6.550 38.110 12.800 ;
        RECT 39.110 6.550 39.270 12.800 ;
        RECT 40.270 6.550 40.430 12.800 ;
        RECT 41.430 6.550 41.590 12.800 ;
        RECT 42.590 6.550 42.750 12.800 ;
        RECT 43.750 6.550 43.910 12.800 ;
        RECT 44.910 6.550 45.070 12.800 ;
        RECT 46.070 6.550 46.230 12.800 ;
        RECT 47.230 6.550 47.390 12.800 ;
        RECT 32.150 6.550 32.310 12.800 ;
        RECT 33.310 6.550 33.470 12.800 ;
        RECT 34.470 6.550 34.630 12.800 ;
        RECT 35.630 6.550 35.790 12.800 ;
        RECT 59.000 7.100 59.160 7.850 ;
        RECT 58.935 7.850 59.225 8.150 ;
        RECT 57.500 3.950 57.660 4.700 ;
        RECT 57.435 4.700 57.725 5.000 ;
        RECT 55.870 3.400 56.170 3.700 ;
        RECT 32.730 3.000 32.890 12.550 ;
        RECT 33.890 3.000 34.050 12.550 ;
        RECT 35.050 3.000 35.210 12.550 ;
        RECT 36.210 3.000 36.370 12.550 ;
        RECT 37.370 3.000 37.530 12.550 ;
        RECT 38.530 3.000 38.690 12.550 ;
        RECT 39.690 3.000 39.850 12.550 ;
        RECT 40.850 3.000 41.010 12.550 ;
        RECT 42.010 3.000 42.170 12.550 ;
        RECT 43.170 3.000 43.330 12.550 ;
        RECT 44.330 3.000 44.490 12.550 ;
        RECT 45.490 3.000 45.650 12.550 ;
        RECT 46.650 3.000 46.810 12.550 ;
        RECT 47.810 3.000 47.970 12.550 ;
        RECT 48.410 3.000 49.150 6.300 ;
        RECT 48.410 6.300 48.570 12.550 ;
        RECT 48.990 6.300 49.150 12.550 ;
        RECT 60.320 12.660 60.620 12.960 ;
        RECT 57.370 3.400 57.670 3.700 ;
        RECT 59.940 11.960 60.400 12.260 ;
        RECT 59.940 12.260 60.100 14.810 ;
        RECT 60.450 13.210 60.610 15.060 ;
        RECT 60.385 15.060 60.675 15.360 ;
        RECT 59.940 3.000 60.400 3.700 ;
        RECT 55.490 3.000 55.650 4.450 ;
        RECT 56.990 3.000 57.150 4.450 ;
        RECT 31.950 6.000 32.510 6.300 ;
        RECT 33.110 6.000 33.670 6.300 ;
        RECT 34.270 6.000 34.830 6.300 ;
        RECT 35.430 6.000 35.990 6.300 ;
        RECT 36.590 6.000 37.150 6.300 ;
        RECT 37.750 6.000 38.310 6.300 ;
        RECT 38.910 6.000 39.470 6.300 ;
        RECT 40.070 6.000 40.630 6.300 ;
        RECT 41.230 6.000 41.790 6.300 ;
        RECT 42.390 6.000 42.950 6.300 ;
        RECT 43.550 6.000 44.110 6.300 ;
        RECT 44.710 6.000 45.270 6.300 ;
        RECT 45.870 6.000 46.430 6.300 ;
        RECT 47.030 6.000 47.630 6.300 ;
        RECT 56.000 3.950 56.160 6.000 ;
        RECT 55.935 6.000 56.225 6.300 ;
        RECT 58.870 6.550 59.170 6.850 ;
        RECT 58.490 3.000 58.650 7.600 ;
        LAYER Metal2 ;
        RECT 0.000 0.000 61.080 3.000 ;
        RECT 53.020 3.400 57.670 3.700 ;
        RECT 53.820 4.700 57.725 5.000 ;
        RECT 53.020 7.850 59.225 8.150 ;
        RECT 60.320 12.660 60.675 15.060 ;
        RECT 53.820 15.060 60.675 15.360 ;
        RECT 4.830 12.800 24.710 15.800 ;
        RECT 27.510 12.800 47.390 15.800 ;
        RECT 26.265 12.800 26.555 22.800 ;
        RECT 23.640 22.800 55.020 23.100 ;
        RECT 54.620 32.150 57.725 32.450 ;
        RECT 53.020 32.700 56.225 33.000 ;
        RECT 52.220 34.500 57.670 34.800 ;
        LAYER Metal3 ;
        RECT 0.000 0.000 61.080 3.000 ;
        RECT 53.820 4.700 54.220 31.900 ;
        RECT 54.620 22.800 55.020 32.450 ;
        RECT 53.020 3.400 53.420 33.000 ;
        RECT 52.220 6.550 52.620 34.800 ;
    END
END tail_mirror

END LIBRARY
