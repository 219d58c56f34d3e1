VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sa_latch
    CLASS BLOCK  ;
    FOREIGN sa_latch 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.830 BY 13.035 ;
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER met3 ;
                RECT 1.275 0.700 1.605 11.400 ;
                RECT 9.225 0.700 9.555 11.400 ;
        END
    END CLK
    PIN INN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 8.595 3.195 8.925 3.925 ;
        END
    END INN
    PIN INP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.905 5.045 2.235 5.775 ;
        END
    END INP
    PIN OUTN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 3.165 8.450 3.495 11.820 ;
        END
    END OUTN
    PIN OUTP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 7.335 8.450 7.665 11.820 ;
        END
    END OUTP
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.180 12.410 10.650 12.890 ;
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
            RECT 3.715 7.140 3.885 7.810 ;
            RECT 4.145 7.140 4.315 7.810 ;
            RECT 4.575 7.140 4.745 7.810 ;
            RECT 6.085 7.140 6.255 7.810 ;
            RECT 6.515 7.140 6.685 7.810 ;
            RECT 6.945 7.140 7.115 7.810 ;
            RECT 5.650 6.585 5.820 6.915 ;
            RECT 5.010 6.585 5.180 6.915 ;
            RECT 2.130 10.050 2.300 10.720 ;
            RECT 2.560 10.050 2.730 10.720 ;
            RECT 3.120 10.050 3.290 10.720 ;
            RECT 3.550 10.050 3.720 10.720 ;
            RECT 4.110 9.930 4.280 10.600 ;
            RECT 4.540 9.930 4.710 10.600 ;
            RECT 6.120 9.930 6.290 10.600 ;
            RECT 6.550 9.930 6.720 10.600 ;
            RECT 7.110 10.050 7.280 10.720 ;
            RECT 7.540 10.050 7.710 10.720 ;
            RECT 8.100 10.050 8.270 10.720 ;
            RECT 8.530 10.050 8.700 10.720 ;
            RECT 1.665 11.065 1.835 11.395 ;
            RECT 8.995 11.065 9.165 11.395 ;
            RECT 5.650 9.375 5.820 9.705 ;
            RECT 5.010 9.375 5.180 9.705 ;
            RECT 0.320 12.565 10.510 12.735 ;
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
            RECT 5.575 6.590 5.895 6.910 ;
            RECT 4.935 6.590 5.255 6.910 ;
            RECT 5.575 6.590 5.895 7.330 ;
            RECT 3.670 7.150 3.930 9.240 ;
            RECT 4.100 7.150 4.360 8.780 ;
            RECT 4.530 7.150 4.790 9.240 ;
            RECT 6.040 7.150 6.300 9.240 ;
            RECT 6.470 7.150 6.730 8.780 ;
            RECT 6.900 7.150 7.160 9.240 ;
            RECT 1.590 11.070 1.910 11.390 ;
            RECT 8.920 11.070 9.240 11.390 ;
            RECT 5.575 9.380 5.895 9.700 ;
            RECT 4.935 9.380 5.255 9.700 ;
            RECT 5.575 9.380 5.895 10.120 ;
            RECT 2.085 10.060 2.345 12.650 ;
            RECT 2.515 10.060 2.775 12.270 ;
            RECT 3.075 10.060 3.335 12.650 ;
            RECT 3.505 10.060 3.765 11.810 ;
            RECT 4.065 9.940 4.325 12.650 ;
            RECT 4.495 9.940 4.755 11.810 ;
            RECT 6.075 9.940 6.335 11.810 ;
            RECT 6.505 9.940 6.765 12.650 ;
            RECT 7.065 10.060 7.325 11.810 ;
            RECT 7.495 10.060 7.755 12.650 ;
            RECT 8.055 10.060 8.315 12.270 ;
            RECT 8.485 10.060 8.745 12.650 ;
        LAYER met2 ;
            RECT 1.255 0.730 4.740 1.010 ;
            RECT 6.090 0.730 9.575 1.010 ;
            RECT 7.810 3.420 8.945 3.700 ;
            RECT 1.885 5.270 3.020 5.550 ;
            RECT 0.625 3.420 3.020 3.700 ;
            RECT 7.810 5.270 10.205 5.550 ;
            RECT 4.910 6.610 6.235 6.890 ;
            RECT 4.595 7.030 5.920 7.310 ;
            RECT 1.255 11.090 1.935 11.370 ;
            RECT 8.895 11.090 9.575 11.370 ;
            RECT 4.910 9.400 6.235 9.680 ;
            RECT 4.595 9.820 5.920 10.100 ;
            RECT 3.080 2.500 7.750 2.780 ;
            RECT 6.520 2.960 8.315 3.240 ;
            RECT 4.800 2.960 8.315 3.240 ;
            RECT 2.515 5.690 4.310 5.970 ;
            RECT 2.515 5.690 6.030 5.970 ;
            RECT 3.080 6.150 7.750 6.430 ;
            RECT 3.145 8.480 4.415 8.760 ;
            RECT 3.145 8.480 4.965 8.760 ;
            RECT 6.415 8.480 7.685 8.760 ;
            RECT 5.865 8.480 7.685 8.760 ;
            RECT 6.845 8.940 8.315 9.220 ;
            RECT 5.985 8.940 8.315 9.220 ;
            RECT 2.515 8.940 3.985 9.220 ;
            RECT 2.515 8.940 4.845 9.220 ;
            RECT 3.145 11.510 3.820 11.790 ;
            RECT 3.145 11.510 4.965 11.790 ;
            RECT 7.010 11.510 7.685 11.790 ;
            RECT 5.865 11.510 7.685 11.790 ;
            RECT 7.945 11.970 8.370 12.250 ;
            RECT 7.945 11.970 8.370 12.250 ;
            RECT 2.460 11.970 2.885 12.250 ;
            RECT 2.460 11.970 2.885 12.250 ;
            RECT 0.625 0.190 1.625 0.470 ;
            RECT 9.205 0.190 10.205 0.470 ;
        LAYER met3 ;
            RECT 5.885 6.585 6.215 8.785 ;
            RECT 4.615 7.005 4.945 8.785 ;
            RECT 5.885 9.375 6.215 11.815 ;
            RECT 4.615 9.795 4.945 11.815 ;
            RECT 7.965 2.930 8.295 12.280 ;
            RECT 2.535 5.660 2.865 12.280 ;
            RECT 0.645 0.160 0.975 3.730 ;
            RECT 9.855 0.160 10.185 5.580 ;
    END
END sa_latch
END LIBRARY
