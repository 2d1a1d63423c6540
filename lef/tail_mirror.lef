# tail_mirror: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tail_mirror
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN tail_mirror 0 0 ;
    SIZE 60.080 BY 34.700 ;
    SYMMETRY X Y ;
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal2 ;
        RECT 51.220 6.050 58.170 6.350 ;
        END
    END EN
    PIN IREF
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
        LAYER Metal2 ;
        RECT 4.020 5.500 55.225 5.800 ;
        END
    END IREF
    PIN TAIL
        DIRECTION OUTPUT ;
        USE ANALOG ;
        PORT
        LAYER Metal3 ;
        RECT 4.330 12.300 46.890 15.300 ;
        END
    END TAIL
    PIN VBN
        DIRECTION OUTPUT ;
        USE ANALOG ;
        PORT
        LAYER Metal2 ;
        RECT 25.165 29.600 53.220 29.900 ;
        END
    END VBN
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 33.200 60.080 34.700 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 0.000 60.080 3.000 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 30.290 5.500 30.850 5.800 ;
        RECT 27.010 12.300 46.890 15.300 ;
        RECT 1.170 4.170 50.050 4.950 ;
        RECT 1.170 15.850 50.050 16.630 ;
        RECT 19.770 19.250 31.450 20.250 ;
        RECT 19.770 30.450 31.450 31.450 ;
        RECT 56.435 30.150 56.725 30.450 ;
        RECT 56.500 30.450 56.660 32.250 ;
        RECT 54.870 32.500 55.170 32.800 ;
        RECT 56.370 32.500 56.670 32.800 ;
        RECT 54.935 30.700 55.225 31.000 ;
        RECT 30.450 20.250 31.450 30.450 ;
        RECT 55.000 31.000 55.160 32.250 ;
        RECT 54.490 31.250 54.650 33.200 ;
        RECT 55.990 31.250 56.150 33.200 ;
        RECT 57.810 32.730 58.650 33.200 ;
        RECT 27.260 20.800 27.520 21.100 ;
        RECT 27.310 21.100 27.470 29.350 ;
        RECT 25.230 21.350 25.390 29.600 ;
        RECT 25.165 29.600 25.455 29.900 ;
        RECT 21.390 21.350 21.550 29.600 ;
        RECT 22.270 21.350 22.430 29.600 ;
        RECT 28.790 21.350 28.950 29.600 ;
        RECT 29.670 21.350 29.830 29.600 ;
        RECT 19.770 20.250 20.770 30.450 ;
        RECT 21.390 29.600 22.430 30.450 ;
        RECT 22.870 21.350 23.030 30.450 ;
        RECT 24.350 21.350 24.510 30.450 ;
        RECT 26.710 21.350 26.870 30.450 ;
        RECT 28.190 21.350 28.350 30.450 ;
        RECT 28.790 29.600 29.830 30.450 ;
        RECT 25.830 21.350 25.990 29.600 ;
        RECT 25.765 29.600 26.055 29.900 ;
        RECT 21.390 31.450 22.430 33.200 ;
        RECT 22.870 31.450 23.030 33.200 ;
        RECT 24.350 31.450 24.510 33.200 ;
        RECT 26.710 31.450 26.870 33.200 ;
        RECT 28.190 31.450 28.350 33.200 ;
        RECT 28.790 31.450 29.830 33.200 ;
        RECT 25.110 20.800 26.110 21.100 ;
        RECT 23.700 20.800 23.960 21.100 ;
        RECT 23.750 21.100 23.910 29.350 ;
        RECT 21.730 6.050 21.890 12.300 ;
        RECT 22.890 6.050 23.050 12.300 ;
        RECT 24.050 6.050 24.210 12.300 ;
        RECT 4.330 12.300 24.210 15.300 ;
        RECT 27.010 6.050 27.170 12.300 ;
        RECT 28.170 6.050 28.330 12.300 ;
        RECT 29.330 6.050 29.490 12.300 ;
        RECT 5.290 5.500 5.850 5.800 ;
        RECT 2.570 3.000 3.310 4.170 ;
        RECT 3.750 3.000 3.910 4.170 ;
        RECT 4.910 3.000 5.070 4.170 ;
        RECT 6.070 3.000 6.230 4.170 ;
        RECT 7.230 3.000 7.390 4.170 ;
        RECT 8.390 3.000 8.550 4.170 ;
        RECT 9.550 3.000 9.710 4.170 ;
        RECT 10.710 3.000 10.870 4.170 ;
        RECT 11.870 3.000 12.030 4.170 ;
        RECT 13.030 3.000 13.190 4.170 ;
        RECT 14.190 3.000 14.350 4.170 ;
        RECT 15.350 3.000 15.510 4.170 ;
        RECT 16.510 3.000 16.670 4.170 ;
        RECT 17.670 3.000 17.830 4.170 ;
        RECT 18.830 3.000 18.990 4.170 ;
        RECT 19.990 3.000 20.150 4.170 ;
        RECT 21.150 3.000 21.310 4.170 ;
        RECT 22.310 3.000 22.470 4.170 ;
        RECT 23.470 3.000 23.630 4.170 ;
        RECT 24.650 3.000 24.810 4.170 ;
        RECT 26.410 3.000 26.570 4.170 ;
        RECT 27.590 3.000 27.750 4.170 ;
        RECT 28.750 3.000 28.910 4.170 ;
        RECT 29.910 3.000 30.070 4.170 ;
        RECT 6.450 5.500 7.010 5.800 ;
        RECT 2.570 4.950 3.310 5.800 ;
        RECT 2.570 5.800 2.730 12.050 ;
        RECT 3.150 5.800 3.310 12.050 ;
        RECT 3.750 4.950 3.910 12.050 ;
        RECT 4.910 4.950 5.070 12.050 ;
        RECT 6.070 4.950 6.230 12.050 ;
        RECT 7.230 4.950 7.390 12.050 ;
        RECT 8.390 4.950 8.550 12.050 ;
        RECT 9.550 4.950 9.710 12.050 ;
        RECT 10.710 4.950 10.870 12.050 ;
        RECT 11.870 4.950 12.030 12.050 ;
        RECT 13.030 4.950 13.190 12.050 ;
        RECT 14.190 4.950 14.350 12.050 ;
        RECT 15.350 4.950 15.510 12.050 ;
        RECT 16.510 4.950 16.670 12.050 ;
        RECT 17.670 4.950 17.830 12.050 ;
        RECT 18.830 4.950 18.990 12.050 ;
        RECT 19.990 4.950 20.150 12.050 ;
        RECT 21.150 4.950 21.310 12.050 ;
        RECT 22.310 4.950 22.470 12.050 ;
        RECT 23.470 4.950 23.630 12.050 ;
        RECT 24.650 4.950 24.810 12.050 ;
        RECT 26.410 4.950 26.570 12.050 ;
        RECT 27.590 4.950 27.750 12.050 ;
        RECT 28.750 4.950 28.910 12.050 ;
        RECT 29.910 4.950 30.070 12.050 ;
        RECT 1.170 4.950 1.950 15.850 ;
        RECT 7.610 5.500 8.170 5.800 ;
        RECT 8.770 5.500 9.330 5.800 ;
        RECT 9.930 5.500 10.490 5.800 ;
        RECT 11.090 5.500 11.650 5.800 ;
        RECT 12.250 5.500 12.810 5.800 ;
        RECT 13.410 5.500 13.970 5.800 ;
        RECT 14.570 5.500 15.130 5.800 ;
        RECT 15.730 5.500 16.290 5.800 ;
        RECT 16.890 5.500 17.450 5.800 ;
        RECT 18.050 5.500 18.610 5.800 ;
        RECT 19.210 5.500 19.770 5.800 ;
        RECT 20.370 5.500 20.930 5.800 ;
        RECT 21.530 5.500 22.090 5.800 ;
        RECT 22.690 5.500 23.250 5.800 ;
        RECT 23.850 5.500 24.430 5.800 ;
        RECT 25.660 5.500 26.190 5.800 ;
        RECT 26.790 5.500 27.370 5.800 ;
        RECT 27.970 5.500 28.530 5.800 ;
        RECT 29.130 5.500 29.690 5.800 ;
        RECT 4.090 5.500 4.690 5.800 ;
        RECT 25.180 5.500 25.440 5.800 ;
        RECT 25.230 5.800 25.390 12.050 ;
        RECT 25.830 6.050 25.990 12.300 ;
        RECT 25.765 12.300 26.055 12.600 ;
        RECT 4.330 6.050 4.490 12.300 ;
        RECT 5.490 6.050 5.650 12.300 ;
        RECT 6.650 6.050 6.810 12.300 ;
        RECT 7.810 6.050 7.970 12.300 ;
        RECT 8.970 6.050 9.130 12.300 ;
        RECT 10.130 6.050 10.290 12.300 ;
        RECT 11.290 6.050 11.450 12.300 ;
        RECT 12.450 6.050 12.610 12.300 ;
        RECT 13.610 6.050 13.770 12.300 ;
        RECT 14.770 6.050 14.930 12.300 ;
        RECT 15.930 6.050 16.090 12.300 ;
        RECT 17.090 6.050 17.250 12.300 ;
        RECT 18.250 6.050 18.410 12.300 ;
        RECT 19.410 6.050 19.570 12.300 ;
        RECT 20.570 6.050 20.730 12.300 ;
        RECT 57.490 3.000 57.650 7.100 ;
        RECT 58.000 6.600 58.160 7.350 ;
        RECT 30.490 6.050 30.650 12.300 ;
        RECT 31.650 6.050 31.810 12.300 ;
        RECT 32.810 6.050 32.970 12.300 ;
        RECT 33.970 6.050 34.130 12.300 ;
        RECT 35.130 6.050 35.290 12.300 ;
        RECT 36.290 6.050 36.450 12.300 ;
        RECT 37.450 6.050 37.610 12.300 ;
        RECT 38.610 6.050 38.770 12.300 ;
        RECT 39.770 6.050 39.930 12.300 ;
        RECT 40.930 6.050 41.090 12.300 ;
        RECT 42.090 6.050 42.250 12.300 ;
        RECT 43.250 6.050 43.410 12.300 ;
        RECT 44.410 6.050 44.570 12.300 ;
        RECT 45.570 6.050 45.730 12.300 ;
        RECT 46.730 6.050 46.890 12.300 ;
        RECT 57.935 7.350 58.225 7.650 ;
        RECT 59.450 13.210 59.610 15.060 ;
        RECT 59.385 15.060 59.675 15.360 ;
        RECT 58.940 3.000 59.400 3.700 ;
        RECT 54.490 3.000 54.650 4.450 ;
        RECT 55.990 3.000 56.150 4.450 ;
        RECT 56.500 3.950 56.660 4.700 ;
        RECT 31.070 4.950 31.230 12.050 ;
        RECT 32.230 4.950 32.390 12.050 ;
        RECT 33.390 4.950 33.550 12.050 ;
        RECT 34.550 4.950 34.710 12.050 ;
        RECT 35.710 4.950 35.870 12.050 ;
        RECT 36.870 4.950 37.030 12.050 ;
        RECT 38.030 4.950 38.190 12.050 ;
        RECT 39.190 4.950 39.350 12.050 ;
        RECT 40.350 4.950 40.510 12.050 ;
        RECT 41.510 4.950 41.670 12.050 ;
        RECT 42.670 4.950 42.830 12.050 ;
        RECT 43.830 4.950 43.990 12.050 ;
        RECT 44.990 4.950 45.150 12.050 ;
        RECT 46.150 4.950 46.310 12.050 ;
        RECT 47.310 4.950 47.470 12.050 ;
        RECT 47.910 5.800 48.070 12.050 ;
        RECT 48.490 5.800 48.650 12.050 ;
        RECT 59.320 12.660 59.620 12.960 ;
        RECT 49.270 4.950 50.050 15.850 ;
        RECT 58.940 11.960 59.400 12.260 ;
        RECT 58.940 12.260 59.100 14.810 ;
        RECT 56.435 4.700 56.725 5.000 ;
        RECT 54.870 3.400 55.170 3.700 ;
        RECT 56.370 3.400 56.670 3.700 ;
        RECT 31.450 5.500 32.010 5.800 ;
        RECT 32.610 5.500 33.170 5.800 ;
        RECT 33.770 5.500 34.330 5.800 ;
        RECT 34.930 5.500 35.490 5.800 ;
        RECT 36.090 5.500 36.650 5.800 ;
        RECT 37.250 5.500 37.810 5.800 ;
        RECT 38.410 5.500 38.970 5.800 ;
        RECT 39.570 5.500 40.130 5.800 ;
        RECT 40.730 5.500 41.290 5.800 ;
        RECT 41.890 5.500 42.450 5.800 ;
        RECT 43.050 5.500 43.610 5.800 ;
        RECT 44.210 5.500 44.770 5.800 ;
        RECT 45.370 5.500 45.930 5.800 ;
        RECT 46.530 5.500 47.130 5.800 ;
        RECT 31.070 3.000 31.230 4.170 ;
        RECT 32.230 3.000 32.390 4.170 ;
        RECT 33.390 3.000 33.550 4.170 ;
        RECT 34.550 3.000 34.710 4.170 ;
        RECT 35.710 3.000 35.870 4.170 ;
        RECT 36.870 3.000 37.030 4.170 ;
        RECT 38.030 3.000 38.190 4.170 ;
        RECT 39.190 3.000 39.350 4.170 ;
        RECT 40.350 3.000 40.510 4.170 ;
        RECT 41.510 3.000 41.670 4.170 ;
        RECT 42.670 3.000 42.830 4.170 ;
        RECT 43.830 3.000 43.990 4.170 ;
        RECT 44.990 3.000 45.150 4.170 ;
        RECT 46.150 3.000 46.310 4.170 ;
        RECT 47.310 3.000 47.470 4.170 ;
        RECT 47.910 3.000 48.650 4.170 ;
        RECT 55.000 3.950 55.160 5.500 ;
        RECT 54.935 5.500 55.225 5.800 ;
        RECT 47.910 4.950 48.650 5.800 ;
        RECT 57.870 6.050 58.170 6.350 ;
        LAYER Metal2 ;
        RECT 0.000 0.000 60.080 3.000 ;
        RECT 52.020 3.400 56.670 3.700 ;
        RECT 52.820 4.700 56.725 5.000 ;
        RECT 52.020 7.350 58.225 7.650 ;
        RECT 4.330 12.300 24.210 15.300 ;
        RECT 27.010 12.300 46.890 15.300 ;
        RECT 59.320 12.660 59.675 15.060 ;
        RECT 52.820 15.060 59.675 15.360 ;
        RECT 25.765 12.300 26.055 20.800 ;
        RECT 23.140 20.800 54.020 21.100 ;
        RECT 53.620 30.150 56.725 30.450 ;
        RECT 52.020 30.700 55.225 31.000 ;
        RECT 51.220 32.500 56.670 32.800 ;
        LAYER Metal3 ;
        RECT 0.000 0.000 60.080 3.000 ;
        RECT 52.820 4.700 53.220 29.900 ;
        RECT 53.620 20.800 54.020 30.450 ;
        RECT 52.020 3.400 52.420 31.000 ;
        RECT 51.220 6.050 51.620 32.800 ;
    END
END tail_mirror

END LIBRARY
