VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sa_latch
    CLASS BLOCK  ;
    FOREIGN sa_latch 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.180 BY 15.075 ;
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER met3 ;
                RECT 4.925 0.705 5.255 11.325 ;
        END
    END CLK
    PIN INN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 8.575 3.850 8.905 6.040 ;
        END
    END INN
    PIN INP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.275 3.850 1.605 6.040 ;
        END
    END INP
    PIN OUTN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 2.535 10.070 2.865 13.860 ;
        END
    END OUTN
    PIN OUTP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 7.315 10.070 7.645 13.860 ;
        END
    END OUTP
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.180 14.450 10.000 14.930 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.180 0.090 10.000 0.570 ;
        END
    END VSS
    OBS
        LAYER li1 ;
            RECT 0.335 0.245 9.845 0.415 ;
            RECT 4.575 1.380 4.745 1.710 ;
            RECT 5.005 1.380 5.175 1.710 ;
            RECT 5.435 1.380 5.605 1.710 ;
            RECT 5.005 0.705 5.175 1.035 ;
            RECT 2.855 4.440 3.025 5.450 ;
            RECT 3.285 4.440 3.455 5.450 ;
            RECT 3.715 4.440 3.885 5.450 ;
            RECT 4.145 4.440 4.315 5.450 ;
            RECT 4.575 4.440 4.745 5.450 ;
            RECT 5.005 4.440 5.175 5.450 ;
            RECT 5.435 4.440 5.605 5.450 ;
            RECT 5.865 4.440 6.035 5.450 ;
            RECT 6.295 4.440 6.465 5.450 ;
            RECT 6.725 4.440 6.895 5.450 ;
            RECT 7.155 4.440 7.325 5.450 ;
            RECT 7.585 3.855 7.755 4.185 ;
            RECT 2.425 5.705 2.595 6.035 ;
            RECT 2.425 3.855 2.595 4.185 ;
            RECT 7.585 5.705 7.755 6.035 ;
            RECT 3.085 8.760 3.255 9.430 ;
            RECT 3.515 8.760 3.685 9.430 ;
            RECT 3.945 8.760 4.115 9.430 ;
            RECT 6.065 8.760 6.235 9.430 ;
            RECT 6.495 8.760 6.665 9.430 ;
            RECT 6.925 8.760 7.095 9.430 ;
            RECT 5.630 8.205 5.800 8.535 ;
            RECT 4.380 8.205 4.550 8.535 ;
            RECT 1.500 11.670 1.670 12.340 ;
            RECT 1.930 11.670 2.100 12.340 ;
            RECT 2.490 11.670 2.660 12.340 ;
            RECT 2.920 11.670 3.090 12.340 ;
            RECT 3.480 11.550 3.650 12.220 ;
            RECT 3.910 11.550 4.080 12.220 ;
            RECT 6.100 11.550 6.270 12.220 ;
            RECT 6.530 11.550 6.700 12.220 ;
            RECT 7.090 11.670 7.260 12.340 ;
            RECT 7.520 11.670 7.690 12.340 ;
            RECT 8.080 11.670 8.250 12.340 ;
            RECT 8.510 11.670 8.680 12.340 ;
            RECT 5.005 10.995 5.175 11.325 ;
            RECT 5.630 12.685 5.800 13.015 ;
            RECT 4.380 12.685 4.550 13.015 ;
            RECT 0.335 14.605 9.845 14.775 ;
        LAYER met1 ;
            RECT 4.930 0.710 5.250 1.030 ;
            RECT 4.530 0.090 4.790 1.690 ;
            RECT 4.960 1.400 5.220 3.260 ;
            RECT 5.390 0.090 5.650 1.690 ;
            RECT 7.510 3.860 7.830 4.180 ;
            RECT 2.350 5.710 2.670 6.030 ;
            RECT 2.350 3.860 2.670 4.180 ;
            RECT 7.510 5.710 7.830 6.030 ;
            RECT 2.810 4.440 3.070 6.910 ;
            RECT 2.810 2.940 3.070 5.450 ;
            RECT 3.240 4.440 3.500 6.910 ;
            RECT 3.240 2.940 3.500 5.450 ;
            RECT 3.670 4.440 3.930 6.450 ;
            RECT 4.100 4.440 4.360 6.910 ;
            RECT 4.100 2.940 4.360 5.450 ;
            RECT 4.530 3.400 4.790 5.450 ;
            RECT 4.960 4.440 5.220 6.910 ;
            RECT 4.960 2.940 5.220 5.450 ;
            RECT 5.390 4.440 5.650 6.450 ;
            RECT 5.820 4.440 6.080 6.910 ;
            RECT 5.820 2.940 6.080 5.450 ;
            RECT 6.250 3.400 6.510 5.450 ;
            RECT 6.680 4.440 6.940 6.910 ;
            RECT 6.680 2.940 6.940 5.450 ;
            RECT 7.110 4.440 7.370 6.910 ;
            RECT 7.110 2.940 7.370 5.450 ;
            RECT 5.555 8.210 5.875 8.530 ;
            RECT 4.305 8.210 4.625 8.530 ;
            RECT 5.555 8.210 5.875 8.950 ;
            RECT 3.040 8.770 3.300 10.400 ;
            RECT 3.470 8.770 3.730 10.860 ;
            RECT 3.900 8.770 4.160 10.400 ;
            RECT 6.020 8.770 6.280 10.400 ;
            RECT 6.450 8.770 6.710 10.860 ;
            RECT 6.880 8.770 7.140 10.400 ;
            RECT 4.930 11.000 5.250 11.320 ;
            RECT 5.555 12.690 5.875 13.010 ;
            RECT 4.305 12.690 4.625 13.010 ;
            RECT 5.555 12.690 5.875 13.430 ;
            RECT 1.455 11.680 1.715 14.690 ;
            RECT 1.885 11.680 2.145 14.310 ;
            RECT 2.445 11.680 2.705 14.690 ;
            RECT 2.875 11.680 3.135 13.850 ;
            RECT 3.435 11.560 3.695 14.690 ;
            RECT 3.865 11.560 4.125 13.850 ;
            RECT 6.055 11.560 6.315 13.850 ;
            RECT 6.485 11.560 6.745 14.690 ;
            RECT 7.045 11.680 7.305 13.850 ;
            RECT 7.475 11.680 7.735 14.690 ;
            RECT 8.035 11.680 8.295 14.310 ;
            RECT 8.465 11.680 8.725 14.690 ;
        LAYER met2 ;
            RECT 4.905 0.730 5.275 1.010 ;
            RECT 7.485 3.880 8.925 4.160 ;
            RECT 1.255 5.730 2.695 6.010 ;
            RECT 0.625 3.880 2.695 4.160 ;
            RECT 7.485 5.730 9.555 6.010 ;
            RECT 4.280 8.230 6.215 8.510 ;
            RECT 3.965 8.650 5.900 8.930 ;
            RECT 4.905 11.020 5.275 11.300 ;
            RECT 4.280 12.710 6.215 12.990 ;
            RECT 3.965 13.130 5.900 13.410 ;
            RECT 0.625 2.500 5.275 2.780 ;
            RECT 4.905 2.500 9.555 2.780 ;
            RECT 0.625 7.070 5.275 7.350 ;
            RECT 4.905 7.070 9.555 7.350 ;
            RECT 2.755 2.960 7.425 3.240 ;
            RECT 6.195 3.420 8.295 3.700 ;
            RECT 4.475 3.420 8.295 3.700 ;
            RECT 1.885 6.150 3.985 6.430 ;
            RECT 1.885 6.150 5.705 6.430 ;
            RECT 2.755 6.610 7.425 6.890 ;
            RECT 2.515 10.100 3.355 10.380 ;
            RECT 2.515 10.100 4.335 10.380 ;
            RECT 6.825 10.100 7.665 10.380 ;
            RECT 5.845 10.100 7.665 10.380 ;
            RECT 6.395 10.560 8.295 10.840 ;
            RECT 6.395 10.560 8.295 10.840 ;
            RECT 1.885 10.560 3.785 10.840 ;
            RECT 1.885 10.560 3.785 10.840 ;
            RECT 2.515 13.550 3.190 13.830 ;
            RECT 2.515 13.550 4.335 13.830 ;
            RECT 6.990 13.550 7.665 13.830 ;
            RECT 5.845 13.550 7.665 13.830 ;
            RECT 7.925 14.010 8.350 14.290 ;
            RECT 7.925 14.010 8.350 14.290 ;
            RECT 1.830 14.010 2.255 14.290 ;
            RECT 1.830 14.010 2.255 14.290 ;
            RECT 0.625 0.190 1.625 0.470 ;
            RECT 8.555 0.190 9.555 0.470 ;
        LAYER met3 ;
            RECT 5.865 8.205 6.195 10.405 ;
            RECT 3.985 8.205 4.315 10.405 ;
            RECT 5.865 12.685 6.195 13.855 ;
            RECT 3.985 12.685 4.315 13.855 ;
            RECT 7.945 3.390 8.275 14.320 ;
            RECT 1.905 3.390 2.235 14.320 ;
            RECT 0.645 0.160 0.975 7.380 ;
            RECT 9.205 0.160 9.535 7.380 ;
    END
END sa_latch
END LIBRARY
