VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sa_latch
    CLASS BLOCK  ;
    FOREIGN sa_latch 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.830 BY 14.435 ;
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER met3 ;
                RECT 1.275 0.700 1.605 12.800 ;
                RECT 9.225 0.700 9.555 12.800 ;
        END
    END CLK
    PIN INN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 8.595 3.390 8.925 5.580 ;
        END
    END INN
    PIN INP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.905 3.390 2.235 5.580 ;
        END
    END INP
    PIN OUTN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 3.165 9.150 3.495 13.220 ;
        END
    END OUTN
    PIN OUTP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 7.335 9.150 7.665 13.220 ;
        END
    END OUTP
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.180 13.810 10.650 14.290 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.180 0.090 10.650 0.570 ;
        END
    END VSS
    OBS
        LAYER li1 ;
            RECT 0.320 0.245 10.510 0.415 ;
            RECT 4.900 1.380 5.070 1.710 ;
            RECT 5.330 1.380 5.500 1.710 ;
            RECT 5.760 1.380 5.930 1.710 ;
            RECT 4.470 0.705 4.640 1.035 ;
            RECT 6.190 0.705 6.360 1.035 ;
            RECT 3.180 3.980 3.350 4.990 ;
            RECT 3.610 3.980 3.780 4.990 ;
            RECT 4.040 3.980 4.210 4.990 ;
            RECT 4.470 3.980 4.640 4.990 ;
            RECT 4.900 3.980 5.070 4.990 ;
            RECT 5.330 3.980 5.500 4.990 ;
            RECT 5.760 3.980 5.930 4.990 ;
            RECT 6.190 3.980 6.360 4.990 ;
            RECT 6.620 3.980 6.790 4.990 ;
            RECT 7.050 3.980 7.220 4.990 ;
            RECT 7.480 3.980 7.650 4.990 ;
            RECT 7.910 3.395 8.080 3.725 ;
            RECT 2.750 5.245 2.920 5.575 ;
            RECT 2.750 3.395 2.920 3.725 ;
            RECT 7.910 5.245 8.080 5.575 ;
            RECT 3.715 7.840 3.885 8.510 ;
            RECT 4.145 7.840 4.315 8.510 ;
            RECT 4.575 7.840 4.745 8.510 ;
            RECT 6.085 7.840 6.255 8.510 ;
            RECT 6.515 7.840 6.685 8.510 ;
            RECT 6.945 7.840 7.115 8.510 ;
            RECT 5.650 7.285 5.820 7.615 ;
            RECT 5.010 7.285 5.180 7.615 ;
            RECT 2.130 11.450 2.300 12.120 ;
            RECT 2.560 11.450 2.730 12.120 ;
            RECT 3.120 11.450 3.290 12.120 ;
            RECT 3.550 11.450 3.720 12.120 ;
            RECT 4.110 11.330 4.280 12.000 ;
            RECT 4.540 11.330 4.710 12.000 ;
            RECT 6.120 11.330 6.290 12.000 ;
            RECT 6.550 11.330 6.720 12.000 ;
            RECT 7.110 11.450 7.280 12.120 ;
            RECT 7.540 11.450 7.710 12.120 ;
            RECT 8.100 11.450 8.270 12.120 ;
            RECT 8.530 11.450 8.700 12.120 ;
            RECT 1.665 12.465 1.835 12.795 ;
            RECT 8.995 12.465 9.165 12.795 ;
            RECT 5.650 10.775 5.820 11.105 ;
            RECT 5.010 10.775 5.180 11.105 ;
            RECT 0.320 13.965 10.510 14.135 ;
        LAYER met1 ;
            RECT 4.395 0.710 4.715 1.030 ;
            RECT 6.115 0.710 6.435 1.030 ;
            RECT 4.855 0.090 5.115 1.690 ;
            RECT 5.285 1.400 5.545 2.800 ;
            RECT 5.715 0.090 5.975 1.690 ;
            RECT 7.835 3.400 8.155 3.720 ;
            RECT 2.675 5.250 2.995 5.570 ;
            RECT 2.675 3.400 2.995 3.720 ;
            RECT 7.835 5.250 8.155 5.570 ;
            RECT 3.135 3.980 3.395 6.450 ;
            RECT 3.135 2.480 3.395 4.990 ;
            RECT 3.565 3.980 3.825 6.450 ;
            RECT 3.565 2.480 3.825 4.990 ;
            RECT 3.995 3.980 4.255 5.990 ;
            RECT 4.425 3.980 4.685 6.450 ;
            RECT 4.425 2.480 4.685 4.990 ;
            RECT 4.855 2.940 5.115 4.990 ;
            RECT 5.285 3.980 5.545 6.450 ;
            RECT 5.285 2.480 5.545 4.990 ;
            RECT 5.715 3.980 5.975 5.990 ;
            RECT 6.145 3.980 6.405 6.450 ;
            RECT 6.145 2.480 6.405 4.990 ;
            RECT 6.575 2.940 6.835 4.990 ;
            RECT 7.005 3.980 7.265 6.450 ;
            RECT 7.005 2.480 7.265 4.990 ;
            RECT 7.435 3.980 7.695 6.450 ;
            RECT 7.435 2.480 7.695 4.990 ;
            RECT 5.575 7.290 5.895 7.610 ;
            RECT 4.935 7.290 5.255 7.610 ;
            RECT 5.575 7.290 5.895 8.030 ;
            RECT 3.670 7.850 3.930 9.940 ;
            RECT 4.100 7.850 4.360 9.480 ;
            RECT 4.530 7.850 4.790 9.940 ;
            RECT 6.040 7.850 6.300 9.940 ;
            RECT 6.470 7.850 6.730 9.480 ;
            RECT 6.900 7.850 7.160 9.940 ;
            RECT 1.590 12.470 1.910 12.790 ;
            RECT 8.920 12.470 9.240 12.790 ;
            RECT 5.575 10.780 5.895 11.100 ;
            RECT 4.935 10.780 5.255 11.100 ;
            RECT 5.575 10.780 5.895 11.520 ;
            RECT 2.085 11.460 2.345 14.050 ;
            RECT 2.515 11.460 2.775 13.670 ;
            RECT 3.075 11.460 3.335 14.050 ;
            RECT 3.505 11.460 3.765 13.210 ;
            RECT 4.065 11.340 4.325 14.050 ;
            RECT 4.495 11.340 4.755 13.210 ;
            RECT 6.075 11.340 6.335 13.210 ;
            RECT 6.505 11.340 6.765 14.050 ;
            RECT 7.065 11.460 7.325 13.210 ;
            RECT 7.495 11.460 7.755 14.050 ;
            RECT 8.055 11.460 8.315 13.670 ;
            RECT 8.485 11.460 8.745 14.050 ;
        LAYER met2 ;
            RECT 1.255 0.730 4.740 1.010 ;
            RECT 6.090 0.730 9.575 1.010 ;
            RECT 7.810 3.420 8.945 3.700 ;
            RECT 1.885 5.270 3.020 5.550 ;
            RECT 0.625 3.420 3.020 3.700 ;
            RECT 7.810 5.270 10.205 5.550 ;
            RECT 4.910 7.310 6.235 7.590 ;
            RECT 4.595 7.730 5.920 8.010 ;
            RECT 1.255 12.490 1.935 12.770 ;
            RECT 8.895 12.490 9.575 12.770 ;
            RECT 4.910 10.800 6.235 11.080 ;
            RECT 4.595 11.220 5.920 11.500 ;
            RECT 3.080 2.500 7.750 2.780 ;
            RECT 6.520 2.960 8.315 3.240 ;
            RECT 4.800 2.960 8.315 3.240 ;
            RECT 2.515 5.690 4.310 5.970 ;
            RECT 2.515 5.690 6.030 5.970 ;
            RECT 3.080 6.150 7.750 6.430 ;
            RECT 3.145 9.180 4.415 9.460 ;
            RECT 3.145 9.180 4.965 9.460 ;
            RECT 6.415 9.180 7.685 9.460 ;
            RECT 5.865 9.180 7.685 9.460 ;
            RECT 6.845 9.640 8.315 9.920 ;
            RECT 5.985 9.640 8.315 9.920 ;
            RECT 2.515 9.640 3.985 9.920 ;
            RECT 2.515 9.640 4.845 9.920 ;
            RECT 3.145 12.910 3.820 13.190 ;
            RECT 3.145 12.910 4.965 13.190 ;
            RECT 7.010 12.910 7.685 13.190 ;
            RECT 5.865 12.910 7.685 13.190 ;
            RECT 7.945 13.370 8.370 13.650 ;
            RECT 7.945 13.370 8.370 13.650 ;
            RECT 2.460 13.370 2.885 13.650 ;
            RECT 2.460 13.370 2.885 13.650 ;
            RECT 0.625 0.190 1.625 0.470 ;
            RECT 9.205 0.190 10.205 0.470 ;
        LAYER met3 ;
            RECT 5.885 7.285 6.215 9.485 ;
            RECT 4.615 7.705 4.945 9.485 ;
            RECT 5.885 10.775 6.215 13.215 ;
            RECT 4.615 11.195 4.945 13.215 ;
            RECT 7.965 2.930 8.295 13.680 ;
            RECT 2.535 2.930 2.865 13.680 ;
            RECT 0.645 0.160 0.975 5.580 ;
            RECT 9.855 0.160 10.185 5.580 ;
    END
END sa_latch
END LIBRARY
