VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sa_latch
    CLASS BLOCK  ;
    FOREIGN sa_latch 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 16.830 BY 14.095 ;
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER met3 ;
                RECT 1.275 0.700 1.605 12.460 ;
                RECT 15.225 0.700 15.555 12.460 ;
        END
    END CLK
    PIN INN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 13.965 3.195 14.295 3.925 ;
        END
    END INN
    PIN INP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 2.535 5.545 2.865 6.275 ;
        END
    END INP
    PIN OUTN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 3.795 9.350 4.125 12.880 ;
        END
    END OUTN
    PIN OUTP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 12.705 9.350 13.035 12.880 ;
        END
    END OUTP
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.180 13.470 16.650 13.950 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.180 0.090 16.650 0.570 ;
        END
    END VSS
    OBS
        LAYER li1 ;
            RECT 0.260 0.245 16.570 0.415 ;
            RECT 7.900 1.380 8.070 1.710 ;
            RECT 8.330 1.380 8.500 1.710 ;
            RECT 8.760 1.380 8.930 1.710 ;
            RECT 7.470 0.705 7.640 1.035 ;
            RECT 9.190 0.705 9.360 1.035 ;
            RECT 6.180 4.060 6.350 5.410 ;
            RECT 6.610 4.060 6.780 5.410 ;
            RECT 7.040 4.060 7.210 5.410 ;
            RECT 7.470 4.060 7.640 5.410 ;
            RECT 7.900 4.060 8.070 5.410 ;
            RECT 8.330 4.060 8.500 5.410 ;
            RECT 8.760 4.060 8.930 5.410 ;
            RECT 9.190 4.060 9.360 5.410 ;
            RECT 9.620 4.060 9.790 5.410 ;
            RECT 10.050 4.060 10.220 5.410 ;
            RECT 10.480 4.060 10.650 5.410 ;
            RECT 10.910 3.395 11.080 3.725 ;
            RECT 5.750 5.745 5.920 6.075 ;
            RECT 5.750 3.395 5.920 3.725 ;
            RECT 10.910 5.745 11.080 6.075 ;
            RECT 6.715 7.670 6.885 8.680 ;
            RECT 7.145 7.670 7.315 8.680 ;
            RECT 7.575 7.670 7.745 8.680 ;
            RECT 9.085 7.670 9.255 8.680 ;
            RECT 9.515 7.670 9.685 8.680 ;
            RECT 9.945 7.670 10.115 8.680 ;
            RECT 8.650 7.085 8.820 7.415 ;
            RECT 8.010 7.085 8.180 7.415 ;
            RECT 5.130 10.830 5.300 11.500 ;
            RECT 5.560 10.830 5.730 11.500 ;
            RECT 6.120 10.830 6.290 11.500 ;
            RECT 6.550 10.830 6.720 11.500 ;
            RECT 7.110 10.860 7.280 11.870 ;
            RECT 7.540 10.860 7.710 11.870 ;
            RECT 9.120 10.860 9.290 11.870 ;
            RECT 9.550 10.860 9.720 11.870 ;
            RECT 10.110 10.830 10.280 11.500 ;
            RECT 10.540 10.830 10.710 11.500 ;
            RECT 11.100 10.830 11.270 11.500 ;
            RECT 11.530 10.830 11.700 11.500 ;
            RECT 4.665 12.125 4.835 12.455 ;
            RECT 11.995 12.125 12.165 12.455 ;
            RECT 8.650 10.275 8.820 10.605 ;
            RECT 8.010 10.275 8.180 10.605 ;
            RECT 0.260 13.625 16.570 13.795 ;
        LAYER met1 ;
            RECT 7.395 0.710 7.715 1.030 ;
            RECT 9.115 0.710 9.435 1.030 ;
            RECT 7.855 0.090 8.115 1.690 ;
            RECT 8.285 1.400 8.545 2.800 ;
            RECT 8.715 0.090 8.975 1.690 ;
            RECT 10.835 3.400 11.155 3.720 ;
            RECT 5.675 5.750 5.995 6.070 ;
            RECT 5.675 3.400 5.995 3.720 ;
            RECT 10.835 5.750 11.155 6.070 ;
            RECT 6.135 4.050 6.395 6.950 ;
            RECT 6.135 2.480 6.395 5.420 ;
            RECT 6.565 4.050 6.825 6.950 ;
            RECT 6.565 2.480 6.825 5.420 ;
            RECT 6.995 4.050 7.255 6.490 ;
            RECT 7.425 4.050 7.685 6.950 ;
            RECT 7.425 2.480 7.685 5.420 ;
            RECT 7.855 2.940 8.115 5.420 ;
            RECT 8.285 4.050 8.545 6.950 ;
            RECT 8.285 2.480 8.545 5.420 ;
            RECT 8.715 4.050 8.975 6.490 ;
            RECT 9.145 4.050 9.405 6.950 ;
            RECT 9.145 2.480 9.405 5.420 ;
            RECT 9.575 2.940 9.835 5.420 ;
            RECT 10.005 4.050 10.265 6.950 ;
            RECT 10.005 2.480 10.265 5.420 ;
            RECT 10.435 4.050 10.695 6.950 ;
            RECT 10.435 2.480 10.695 5.420 ;
            RECT 8.575 7.090 8.895 7.410 ;
            RECT 7.935 7.090 8.255 7.410 ;
            RECT 8.575 7.090 8.895 7.830 ;
            RECT 6.670 7.670 6.930 10.140 ;
            RECT 7.100 7.670 7.360 9.680 ;
            RECT 7.530 7.670 7.790 10.140 ;
            RECT 9.040 7.670 9.300 10.140 ;
            RECT 9.470 7.670 9.730 9.680 ;
            RECT 9.900 7.670 10.160 10.140 ;
            RECT 4.590 12.130 4.910 12.450 ;
            RECT 11.920 12.130 12.240 12.450 ;
            RECT 8.575 10.280 8.895 10.600 ;
            RECT 7.935 10.280 8.255 10.600 ;
            RECT 8.575 10.280 8.895 11.020 ;
            RECT 5.085 10.840 5.345 13.710 ;
            RECT 5.515 10.840 5.775 13.330 ;
            RECT 6.075 10.840 6.335 13.710 ;
            RECT 6.505 10.840 6.765 12.870 ;
            RECT 7.065 10.860 7.325 13.710 ;
            RECT 7.495 10.860 7.755 12.870 ;
            RECT 9.075 10.860 9.335 12.870 ;
            RECT 9.505 10.860 9.765 13.710 ;
            RECT 10.065 10.840 10.325 12.870 ;
            RECT 10.495 10.840 10.755 13.710 ;
            RECT 11.055 10.840 11.315 13.330 ;
            RECT 11.485 10.840 11.745 13.710 ;
        LAYER met2 ;
            RECT 1.255 0.730 7.740 1.010 ;
            RECT 9.090 0.730 15.575 1.010 ;
            RECT 10.810 3.420 14.315 3.700 ;
            RECT 2.515 5.770 6.020 6.050 ;
            RECT 0.625 3.420 6.020 3.700 ;
            RECT 10.810 5.770 16.205 6.050 ;
            RECT 7.910 7.110 9.235 7.390 ;
            RECT 7.595 7.530 8.920 7.810 ;
            RECT 1.255 12.150 4.935 12.430 ;
            RECT 11.895 12.150 15.575 12.430 ;
            RECT 7.910 10.300 9.235 10.580 ;
            RECT 7.595 10.720 8.920 11.000 ;
            RECT 1.885 2.500 6.450 2.780 ;
            RECT 10.380 2.500 14.945 2.780 ;
            RECT 1.885 2.500 14.945 2.780 ;
            RECT 9.520 2.960 13.685 3.240 ;
            RECT 7.800 2.960 13.685 3.240 ;
            RECT 3.145 6.190 7.310 6.470 ;
            RECT 3.145 6.190 9.030 6.470 ;
            RECT 1.885 6.650 6.450 6.930 ;
            RECT 10.380 6.650 14.945 6.930 ;
            RECT 1.885 6.650 14.945 6.930 ;
            RECT 3.775 9.380 7.415 9.660 ;
            RECT 3.775 9.380 7.965 9.660 ;
            RECT 9.415 9.380 13.055 9.660 ;
            RECT 8.865 9.380 13.055 9.660 ;
            RECT 9.845 9.840 13.685 10.120 ;
            RECT 8.985 9.840 13.685 10.120 ;
            RECT 3.145 9.840 6.985 10.120 ;
            RECT 3.145 9.840 7.845 10.120 ;
            RECT 3.775 12.570 6.820 12.850 ;
            RECT 3.775 12.570 7.965 12.850 ;
            RECT 10.010 12.570 13.055 12.850 ;
            RECT 8.865 12.570 13.055 12.850 ;
            RECT 11.000 13.030 13.685 13.310 ;
            RECT 11.000 13.030 13.685 13.310 ;
            RECT 3.145 13.030 5.830 13.310 ;
            RECT 3.145 13.030 5.830 13.310 ;
            RECT 0.625 0.190 1.625 0.470 ;
            RECT 15.205 0.190 16.205 0.470 ;
        LAYER met3 ;
            RECT 8.885 7.085 9.215 9.685 ;
            RECT 7.615 7.505 7.945 9.685 ;
            RECT 8.885 10.275 9.215 12.875 ;
            RECT 7.615 10.695 7.945 12.875 ;
            RECT 13.335 2.930 13.665 13.340 ;
            RECT 3.165 6.160 3.495 13.340 ;
            RECT 1.905 2.470 2.235 6.960 ;
            RECT 14.595 2.470 14.925 6.960 ;
            RECT 0.645 0.160 0.975 3.730 ;
            RECT 15.855 0.160 16.185 6.080 ;
    END
END sa_latch
END LIBRARY
