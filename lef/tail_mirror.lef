# tail_mirror: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tail_mirror
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN tail_mirror 0 0 ;
    SIZE 61.670 BY 37.250 ;
    SYMMETRY X Y ;
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal2 ;
        RECT 52.020 6.050 57.470 6.350 ;
        END
    END EN
    PIN IREF
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
        LAYER Metal2 ;
        RECT 4.020 5.500 56.025 5.800 ;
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
        RECT 25.165 31.600 54.020 31.900 ;
        END
    END VBN
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 35.750 61.670 37.250 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
        LAYER Metal1 ;
        RECT 0.000 0.000 61.670 3.000 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
        RECT 27.010 12.300 46.890 15.300 ;
        RECT 1.170 4.170 50.050 4.950 ;
        RECT 1.170 15.850 50.050 16.630 ;
        RECT 58.290 16.910 58.450 24.110 ;
        RECT 58.800 17.710 58.960 24.360 ;
        RECT 19.770 19.250 31.450 20.250 ;
        RECT 30.450 20.250 31.450 32.450 ;
        RECT 19.770 32.450 31.450 33.450 ;
        RECT 57.235 32.700 57.525 33.000 ;
        RECT 57.300 33.000 57.460 34.800 ;
        RECT 58.735 32.150 59.025 32.450 ;
        RECT 58.800 32.450 58.960 34.800 ;
        RECT 55.670 35.050 55.970 35.350 ;
        RECT 57.170 35.050 57.470 35.350 ;
        RECT 58.670 35.050 58.970 35.350 ;
        RECT 58.735 24.360 59.025 24.660 ;
        RECT 55.735 33.250 56.025 33.550 ;
        RECT 55.800 33.550 55.960 34.800 ;
        RECT 55.290 33.800 55.450 35.750 ;
        RECT 56.790 33.800 56.950 35.750 ;
        RECT 58.290 33.800 58.450 35.750 ;
        RECT 60.110 35.280 60.950 35.750 ;
        RECT 25.830 21.350 25.990 31.600 ;
        RECT 25.765 31.600 26.055 31.900 ;
        RECT 25.110 20.800 26.110 21.100 ;
        RECT 21.390 21.350 21.550 31.600 ;
        RECT 22.270 21.350 22.430 31.600 ;
        RECT 28.790 21.350 28.950 31.600 ;
        RECT 29.670 21.350 29.830 31.600 ;
        RECT 19.770 20.250 20.770 32.450 ;
        RECT 21.390 31.600 22.430 32.450 ;
        RECT 22.870 21.350 23.030 32.450 ;
        RECT 24.350 21.350 24.510 32.450 ;
        RECT 26.710 21.350 26.870 32.450 ;
        RECT 28.190 21.350 28.350 32.450 ;
        RECT 28.790 31.600 29.830 32.450 ;
        RECT 23.700 20.800 23.960 21.100 ;
        RECT 23.750 21.100 23.910 31.350 ;
        RECT 21.390 33.450 22.430 35.750 ;
        RECT 22.870 33.450 23.030 35.750 ;
        RECT 24.350 33.450 24.510 35.750 ;
        RECT 26.710 33.450 26.870 35.750 ;
        RECT 28.190 33.450 28.350 35.750 ;
        RECT 28.790 33.450 29.830 35.750 ;
        RECT 27.260 20.800 27.520 21.100 ;
        RECT 27.310 21.100 27.470 31.350 ;
        RECT 25.230 21.350 25.390 31.600 ;
        RECT 25.165 31.600 25.455 31.900 ;
        RECT 29.330 6.050 29.490 12.300 ;
        RECT 30.490 6.050 30.650 12.300 ;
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
        RECT 15.730 5.500 16.290 5.800 ;
        RECT 25.230 5.800 25.390 12.050 ;
        RECT 25.830 6.050 25.990 12.300 ;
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
        RECT 21.730 6.050 21.890 12.300 ;
        RECT 22.890 6.050 23.050 12.300 ;
        RECT 24.050 6.050 24.210 12.300 ;
        RECT 4.330 12.300 24.210 15.300 ;
        RECT 27.010 6.050 27.170 12.300 ;
        RECT 28.170 6.050 28.330 12.300 ;
        RECT 25.765 12.300 26.055 12.600 ;
        RECT 5.290 5.500 5.850 5.800 ;
        RECT 2.570 4.950 3.310 5.800 ;
        RECT 4.090 5.500 4.690 5.800 ;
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
        RECT 6.450 5.500 7.010 5.800 ;
        RECT 7.610 5.500 8.170 5.800 ;
        RECT 8.770 5.500 9.330 5.800 ;
        RECT 9.930 5.500 10.490 5.800 ;
        RECT 11.090 5.500 11.650 5.800 ;
        RECT 12.250 5.500 12.810 5.800 ;
        RECT 13.410 5.500 13.970 5.800 ;
        RECT 14.570 5.500 15.130 5.800 ;
        RECT 14.190 3.000 14.350 4.170 ;
        RECT 15.350 3.000 15.510 4.170 ;
        RECT 25.180 5.500 25.440 5.800 ;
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
        RECT 16.510 3.000 16.670 4.170 ;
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
        RECT 30.290 5.500 30.850 5.800 ;
        RECT 43.250 6.050 43.410 12.300 ;
        RECT 44.410 6.050 44.570 12.300 ;
        RECT 45.570 6.050 45.730 12.300 ;
        RECT 46.730 6.050 46.890 12.300 ;
        RECT 55.670 3.400 55.970 3.700 ;
        RECT 59.740 12.960 60.200 13.260 ;
        RECT 59.740 13.260 59.900 15.810 ;
        RECT 60.250 14.210 60.410 16.060 ;
        RECT 60.185 16.060 60.475 16.360 ;
        RECT 31.450 5.500 32.010 5.800 ;
        RECT 32.610 5.500 33.170 5.800 ;
        RECT 60.120 13.660 60.420 13.960 ;
        RECT 33.770 5.500 34.330 5.800 ;
        RECT 34.930 5.500 35.490 5.800 ;
        RECT 36.090 5.500 36.650 5.800 ;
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
        RECT 37.250 5.500 37.810 5.800 ;
        RECT 49.270 4.950 50.050 15.850 ;
        RECT 38.410 5.500 38.970 5.800 ;
        RECT 58.670 17.160 58.970 17.460 ;
        RECT 39.570 5.500 40.130 5.800 ;
        RECT 58.225 16.610 58.515 16.910 ;
        RECT 40.730 5.500 41.290 5.800 ;
        RECT 41.890 5.500 42.450 5.800 ;
        RECT 43.050 5.500 43.610 5.800 ;
        RECT 44.210 5.500 44.770 5.800 ;
        RECT 45.370 5.500 45.930 5.800 ;
        RECT 46.530 5.500 47.130 5.800 ;
        RECT 55.800 3.950 55.960 5.500 ;
        RECT 55.735 5.500 56.025 5.800 ;
        RECT 57.170 6.050 57.470 6.350 ;
        RECT 56.790 3.000 56.950 7.100 ;
        RECT 57.300 6.600 57.460 7.350 ;
        RECT 57.235 7.350 57.525 7.650 ;
        RECT 58.290 3.000 58.450 8.400 ;
        RECT 58.800 3.400 60.200 3.700 ;
        RECT 58.800 3.700 58.960 8.400 ;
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
        RECT 58.670 8.650 58.970 8.950 ;
        RECT 55.290 3.000 55.450 4.450 ;
        RECT 47.910 4.950 48.650 5.800 ;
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
        LAYER Metal2 ;
        RECT 0.000 0.000 61.670 3.000 ;
        RECT 52.820 3.400 55.970 3.700 ;
        RECT 52.820 7.350 57.525 7.650 ;
        RECT 52.020 8.650 58.970 8.950 ;
        RECT 4.330 12.300 24.210 15.300 ;
        RECT 27.010 12.300 46.890 15.300 ;
        RECT 60.120 13.660 60.475 16.060 ;
        RECT 53.620 16.060 60.475 16.360 ;
        RECT 51.220 16.610 58.515 16.910 ;
        RECT 53.620 17.160 58.970 17.460 ;
        RECT 25.765 12.300 26.055 17.900 ;
        RECT 25.765 17.900 51.620 18.200 ;
        RECT 23.140 20.800 54.820 21.100 ;
        RECT 54.420 24.360 59.025 24.660 ;
        RECT 53.620 32.150 59.025 32.450 ;
        RECT 54.420 32.700 57.525 33.000 ;
        RECT 52.820 33.250 56.025 33.550 ;
        RECT 52.020 35.050 58.970 35.350 ;
        LAYER Metal3 ;
        RECT 0.000 0.000 61.670 3.000 ;
        RECT 51.220 16.610 51.620 18.200 ;
        RECT 53.620 16.060 54.020 32.450 ;
        RECT 54.420 20.800 54.820 33.000 ;
        RECT 52.820 3.400 53.220 33.550 ;
        RECT 52.020 6.050 52.420 35.350 ;
    END
END tail_mirror

END LIBRARY
