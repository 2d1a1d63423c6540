# xpair_p: written by chukar/build.py from the cell's description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xpair_p
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    FOREIGN xpair_p 0 0 ;
    SIZE 19.700 BY 20.720 ;
    SYMMETRY X Y ;
    PIN OUTN
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 10.670 2.810 18.130 17.910 ;
        END
    END OUTN
    PIN OUTP
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER TopMetal1 ;
        RECT 1.570 2.810 9.030 17.910 ;
        END
    END OUTP
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
        LAYER Metal1 ;
        RECT 0.240 0.240 19.460 1.240 ;
        LAYER Metal1 ;
        RECT 0.240 19.480 19.460 20.480 ;
        LAYER Metal1 ;
        RECT 0.240 1.240 1.240 19.480 ;
        LAYER Metal1 ;
        RECT 18.460 1.240 19.460 19.480 ;
        END
    END VDD
    OBS
        LAYER Metal1 ;
        RECT 1.240 9.360 18.460 11.360 ;
        RECT 10.515 11.760 10.805 14.480 ;
        RECT 10.580 14.480 10.740 17.910 ;
        RECT 11.600 11.660 11.760 11.760 ;
        RECT 11.535 11.760 11.825 14.480 ;
        RECT 11.600 14.480 11.760 17.910 ;
        RECT 12.620 11.660 12.780 11.760 ;
        RECT 12.555 11.760 12.845 14.480 ;
        RECT 12.620 14.480 12.780 17.910 ;
        RECT 14.240 11.660 14.400 15.090 ;
        RECT 14.175 15.090 14.465 17.810 ;
        RECT 14.240 17.810 14.400 17.910 ;
        RECT 15.260 11.660 15.420 15.090 ;
        RECT 15.195 15.090 15.485 17.810 ;
        RECT 15.260 17.810 15.420 17.910 ;
        RECT 16.280 11.660 16.440 15.090 ;
        RECT 16.215 15.090 16.505 17.810 ;
        RECT 16.280 17.810 16.440 17.910 ;
        RECT 10.580 11.660 10.740 11.760 ;
        RECT 10.070 11.360 10.230 17.910 ;
        RECT 11.090 11.360 11.250 17.910 ;
        RECT 12.110 11.360 12.270 17.910 ;
        RECT 13.130 11.360 13.290 17.910 ;
        RECT 13.730 11.360 13.890 17.910 ;
        RECT 14.750 11.360 14.910 17.910 ;
        RECT 15.770 11.360 15.930 17.910 ;
        RECT 16.790 11.360 16.950 17.910 ;
        RECT 10.370 18.130 12.990 18.490 ;
        RECT 17.390 11.660 18.460 18.490 ;
        RECT 14.030 18.130 16.650 19.150 ;
        RECT 7.940 11.660 8.100 11.760 ;
        RECT 7.875 11.760 8.165 14.480 ;
        RECT 7.940 14.480 8.100 17.910 ;
        RECT 8.960 11.660 9.120 11.760 ;
        RECT 8.895 11.760 9.185 14.480 ;
        RECT 8.960 14.480 9.120 17.910 ;
        RECT 3.260 11.660 3.420 15.090 ;
        RECT 2.750 11.360 2.910 17.910 ;
        RECT 3.770 11.360 3.930 17.910 ;
        RECT 4.790 11.360 4.950 17.910 ;
        RECT 5.810 11.360 5.970 17.910 ;
        RECT 6.410 11.360 6.570 17.910 ;
        RECT 7.430 11.360 7.590 17.910 ;
        RECT 8.450 11.360 8.610 17.910 ;
        RECT 9.470 11.360 9.630 17.910 ;
        RECT 3.195 15.090 3.485 17.810 ;
        RECT 3.260 17.810 3.420 17.910 ;
        RECT 4.280 11.660 4.440 15.090 ;
        RECT 4.215 15.090 4.505 17.810 ;
        RECT 4.280 17.810 4.440 17.910 ;
        RECT 5.300 11.660 5.460 15.090 ;
        RECT 5.235 15.090 5.525 17.810 ;
        RECT 5.300 17.810 5.460 17.910 ;
        RECT 1.240 11.660 2.310 18.490 ;
        RECT 6.710 18.130 9.330 18.490 ;
        RECT 6.920 11.660 7.080 11.760 ;
        RECT 6.855 11.760 7.145 14.480 ;
        RECT 3.050 18.130 5.670 19.150 ;
        RECT 6.920 14.480 7.080 17.910 ;
        RECT 4.790 2.810 4.950 9.360 ;
        RECT 5.810 2.810 5.970 9.360 ;
        RECT 6.410 2.810 6.570 9.360 ;
        RECT 7.430 2.810 7.590 9.360 ;
        RECT 8.450 2.810 8.610 9.360 ;
        RECT 9.470 2.810 9.630 9.360 ;
        RECT 7.940 2.810 8.100 6.240 ;
        RECT 7.875 6.240 8.165 8.960 ;
        RECT 7.940 8.960 8.100 9.060 ;
        RECT 8.960 2.810 9.120 6.240 ;
        RECT 8.895 6.240 9.185 8.960 ;
        RECT 8.960 8.960 9.120 9.060 ;
        RECT 3.050 1.570 5.670 2.590 ;
        RECT 6.710 2.230 9.330 2.590 ;
        RECT 1.240 2.230 2.310 9.060 ;
        RECT 3.260 2.810 3.420 2.910 ;
        RECT 3.195 2.910 3.485 5.630 ;
        RECT 3.260 5.630 3.420 9.060 ;
        RECT 4.280 2.810 4.440 2.910 ;
        RECT 4.215 2.910 4.505 5.630 ;
        RECT 4.280 5.630 4.440 9.060 ;
        RECT 5.300 2.810 5.460 2.910 ;
        RECT 5.235 2.910 5.525 5.630 ;
        RECT 5.300 5.630 5.460 9.060 ;
        RECT 6.920 2.810 7.080 6.240 ;
        RECT 6.855 6.240 7.145 8.960 ;
        RECT 6.920 8.960 7.080 9.060 ;
        RECT 2.750 2.810 2.910 9.360 ;
        RECT 3.770 2.810 3.930 9.360 ;
        RECT 12.110 2.810 12.270 9.360 ;
        RECT 13.130 2.810 13.290 9.360 ;
        RECT 13.730 2.810 13.890 9.360 ;
        RECT 14.750 2.810 14.910 9.360 ;
        RECT 15.770 2.810 15.930 9.360 ;
        RECT 16.790 2.810 16.950 9.360 ;
        RECT 10.580 2.810 10.740 6.240 ;
        RECT 10.515 6.240 10.805 8.960 ;
        RECT 10.580 8.960 10.740 9.060 ;
        RECT 11.600 2.810 11.760 6.240 ;
        RECT 11.535 6.240 11.825 8.960 ;
        RECT 11.600 8.960 11.760 9.060 ;
        RECT 12.620 2.810 12.780 6.240 ;
        RECT 12.555 6.240 12.845 8.960 ;
        RECT 12.620 8.960 12.780 9.060 ;
        RECT 14.240 2.810 14.400 2.910 ;
        RECT 14.175 2.910 14.465 5.630 ;
        RECT 14.240 5.630 14.400 9.060 ;
        RECT 15.260 2.810 15.420 2.910 ;
        RECT 15.195 2.910 15.485 5.630 ;
        RECT 15.260 5.630 15.420 9.060 ;
        RECT 16.280 2.810 16.440 2.910 ;
        RECT 16.215 2.910 16.505 5.630 ;
        RECT 16.280 5.630 16.440 9.060 ;
        RECT 17.390 2.230 18.460 9.060 ;
        RECT 14.030 1.570 16.650 2.590 ;
        RECT 10.370 2.230 12.990 2.590 ;
        RECT 10.070 2.810 10.230 9.360 ;
        RECT 11.090 2.810 11.250 9.360 ;
        LAYER Metal2 ;
        RECT 3.050 1.570 16.650 1.930 ;
        RECT 6.710 2.230 12.990 2.590 ;
        RECT 3.195 2.910 3.485 5.630 ;
        RECT 4.215 2.910 4.505 5.630 ;
        RECT 5.235 2.910 5.525 5.630 ;
        RECT 14.175 2.910 14.465 5.630 ;
        RECT 15.195 2.910 15.485 5.630 ;
        RECT 16.215 2.910 16.505 5.630 ;
        RECT 6.855 6.240 7.145 8.960 ;
        RECT 7.875 6.240 8.165 8.960 ;
        RECT 8.895 6.240 9.185 8.960 ;
        RECT 10.515 6.240 10.805 8.960 ;
        RECT 11.535 6.240 11.825 8.960 ;
        RECT 12.555 6.240 12.845 8.960 ;
        RECT 6.855 11.760 7.145 14.480 ;
        RECT 7.875 11.760 8.165 14.480 ;
        RECT 8.895 11.760 9.185 14.480 ;
        RECT 10.515 11.760 10.805 14.480 ;
        RECT 11.535 11.760 11.825 14.480 ;
        RECT 12.555 11.760 12.845 14.480 ;
        RECT 3.195 15.090 3.485 17.810 ;
        RECT 4.215 15.090 4.505 17.810 ;
        RECT 5.235 15.090 5.525 17.810 ;
        RECT 14.175 15.090 14.465 17.810 ;
        RECT 15.195 15.090 15.485 17.810 ;
        RECT 16.215 15.090 16.505 17.810 ;
        RECT 6.710 18.130 12.990 18.490 ;
        RECT 3.050 18.790 16.650 19.150 ;
        LAYER Metal3 ;
        RECT 3.050 1.570 5.670 1.930 ;
        RECT 10.370 2.230 12.990 2.590 ;
        RECT 3.195 2.910 3.485 5.630 ;
        RECT 4.215 2.910 4.505 5.630 ;
        RECT 5.235 2.910 5.525 5.630 ;
        RECT 14.175 2.910 14.465 5.630 ;
        RECT 15.195 2.910 15.485 5.630 ;
        RECT 16.215 2.910 16.505 5.630 ;
        RECT 6.855 6.240 7.145 8.960 ;
        RECT 7.875 6.240 8.165 8.960 ;
        RECT 8.895 6.240 9.185 8.960 ;
        RECT 10.515 6.240 10.805 8.960 ;
        RECT 11.535 6.240 11.825 8.960 ;
        RECT 12.555 6.240 12.845 8.960 ;
        RECT 6.855 11.760 7.145 14.480 ;
        RECT 7.875 11.760 8.165 14.480 ;
        RECT 8.895 11.760 9.185 14.480 ;
        RECT 10.515 11.760 10.805 14.480 ;
        RECT 11.535 11.760 11.825 14.480 ;
        RECT 12.555 11.760 12.845 14.480 ;
        RECT 3.195 15.090 3.485 17.810 ;
        RECT 4.215 15.090 4.505 17.810 ;
        RECT 5.235 15.090 5.525 17.810 ;
        RECT 14.175 15.090 14.465 17.810 ;
        RECT 15.195 15.090 15.485 17.810 ;
        RECT 16.215 15.090 16.505 17.810 ;
        RECT 6.710 18.130 9.330 18.490 ;
        RECT 14.030 18.790 16.650 19.150 ;
        LAYER Metal4 ;
        RECT 3.050 1.570 5.670 1.930 ;
        RECT 10.370 2.230 12.990 2.590 ;
        RECT 3.195 2.910 3.485 5.630 ;
        RECT 4.215 2.910 4.505 5.630 ;
        RECT 5.235 2.910 5.525 5.630 ;
        RECT 14.175 2.910 14.465 5.630 ;
        RECT 15.195 2.910 15.485 5.630 ;
        RECT 16.215 2.910 16.505 5.630 ;
        RECT 6.855 6.240 7.145 8.960 ;
        RECT 7.875 6.240 8.165 8.960 ;
        RECT 8.895 6.240 9.185 8.960 ;
        RECT 10.515 6.240 10.805 8.960 ;
        RECT 11.535 6.240 11.825 8.960 ;
        RECT 12.555 6.240 12.845 8.960 ;
        RECT 6.855 11.760 7.145 14.480 ;
        RECT 7.875 11.760 8.165 14.480 ;
        RECT 8.895 11.760 9.185 14.480 ;
        RECT 10.515 11.760 10.805 14.480 ;
        RECT 11.535 11.760 11.825 14.480 ;
        RECT 12.555 11.760 12.845 14.480 ;
        RECT 3.195 15.090 3.485 17.810 ;
        RECT 4.215 15.090 4.505 17.810 ;
        RECT 5.235 15.090 5.525 17.810 ;
        RECT 14.175 15.090 14.465 17.810 ;
        RECT 15.195 15.090 15.485 17.810 ;
        RECT 16.215 15.090 16.505 17.810 ;
        RECT 6.710 18.130 9.330 18.490 ;
        RECT 14.030 18.790 16.650 19.150 ;
        LAYER Metal5 ;
        RECT 3.050 1.230 5.670 1.930 ;
        RECT 10.370 1.890 12.990 2.590 ;
        RECT 2.680 2.910 17.020 5.630 ;
        RECT 2.680 6.240 13.360 8.960 ;
        RECT 6.340 11.760 17.020 14.480 ;
        RECT 2.680 15.090 17.020 17.810 ;
        RECT 6.710 18.130 9.330 18.830 ;
        RECT 14.030 18.790 16.650 19.490 ;
        LAYER TopMetal1 ;
        RECT 3.050 0.910 5.670 2.810 ;
        RECT 10.670 1.570 12.990 2.810 ;
        RECT 6.710 17.910 9.030 19.150 ;
        RECT 14.030 17.910 16.650 19.810 ;
    END
END xpair_p

END LIBRARY
