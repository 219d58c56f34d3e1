VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sa_latch
    CLASS BLOCK  ;
    FOREIGN sa_latch 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.180 BY 15.130 ;
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        PORT
            LAYER met3 ;
                RECT 4.925 0.760 5.255 11.380 ;
        END
    END CLK
    PIN INN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 8.575 3.905 8.905 6.095 ;
        END
    END INN
    PIN INP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 1.275 3.905 1.605 6.095 ;
        END
    END INP
    PIN OUTN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 2.535 10.125 2.865 13.915 ;
        END
    END OUTN
    PIN OUTP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 7.315 10.125 7.645 13.915 ;
        END
    END OUTP
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 14.505 10.180 14.985 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 0.145 10.180 0.625 ;
        END
    END VSS
    OBS
        LAYER li1 ;
            RECT 0.335 0.300 9.845 0.470 ;
            RECT 4.575 1.435 4.745 1.765 ;
            RECT 5.005 1.435 5.175 1.765 ;
            RECT 5.435 1.435 5.605 1.765 ;
            RECT 5.005 0.760 5.175 1.090 ;
            RECT 2.855 4.495 3.025 5.505 ;
            RECT 3.285 4.495 3.455 5.505 ;
            RECT 3.715 4.495 3.885 5.505 ;
            RECT 4.145 4.495 4.315 5.505 ;
            RECT 4.575 4.495 4.745 5.505 ;
            RECT 5.005 4.495 5.175 5.505 ;
            RECT 5.435 4.495 5.605 5.505 ;
            RECT 5.865 4.495 6.035 5.505 ;
            RECT 6.295 4.495 6.465 5.505 ;
            RECT 6.725 4.495 6.895 5.505 ;
            RECT 7.155 4.495 7.325 5.505 ;
            RECT 7.585 3.910 7.755 4.240 ;
            RECT 2.425 5.760 2.595 6.090 ;
            RECT 2.425 3.910 2.595 4.240 ;
            RECT 7.585 5.760 7.755 6.090 ;
            RECT 3.085 8.815 3.255 9.485 ;
            RECT 3.515 8.815 3.685 9.485 ;
            RECT 3.945 8.815 4.115 9.485 ;
            RECT 6.065 8.815 6.235 9.485 ;
            RECT 6.495 8.815 6.665 9.485 ;
            RECT 6.925 8.815 7.095 9.485 ;
            RECT 5.630 8.260 5.800 8.590 ;
            RECT 4.380 8.260 4.550 8.590 ;
            RECT 1.500 11.725 1.670 12.395 ;
            RECT 1.930 11.725 2.100 12.395 ;
            RECT 2.490 11.725 2.660 12.395 ;
            RECT 2.920 11.725 3.090 12.395 ;
            RECT 3.480 11.605 3.650 12.275 ;
            RECT 3.910 11.605 4.080 12.275 ;
            RECT 6.100 11.605 6.270 12.275 ;
            RECT 6.530 11.605 6.700 12.275 ;
            RECT 7.090 11.725 7.260 12.395 ;
            RECT 7.520 11.725 7.690 12.395 ;
            RECT 8.080 11.725 8.250 12.395 ;
            RECT 8.510 11.725 8.680 12.395 ;
            RECT 5.005 11.050 5.175 11.380 ;
            RECT 5.630 12.740 5.800 13.070 ;
            RECT 4.380 12.740 4.550 13.070 ;
            RECT 0.335 14.660 9.845 14.830 ;
        LAYER met1 ;
            RECT 4.930 0.765 5.250 1.085 ;
            RECT 4.530 0.145 4.790 1.745 ;
            RECT 4.960 1.455 5.220 3.315 ;
            RECT 5.390 0.145 5.650 1.745 ;
            RECT 7.510 3.915 7.830 4.235 ;
            RECT 2.350 5.765 2.670 6.085 ;
            RECT 2.350 3.915 2.670 4.235 ;
            RECT 7.510 5.765 7.830 6.085 ;
            RECT 2.810 4.495 3.070 6.965 ;
            RECT 2.810 2.995 3.070 5.505 ;
            RECT 3.240 4.495 3.500 6.965 ;
            RECT 3.240 2.995 3.500 5.505 ;
            RECT 3.670 4.495 3.930 6.505 ;
            RECT 4.100 4.495 4.360 6.965 ;
            RECT 4.100 2.995 4.360 5.505 ;
            RECT 4.530 3.455 4.790 5.505 ;
            RECT 4.960 4.495 5.220 6.965 ;
            RECT 4.960 2.995 5.220 5.505 ;
            RECT 5.390 4.495 5.650 6.505 ;
            RECT 5.820 4.495 6.080 6.965 ;
            RECT 5.820 2.995 6.080 5.505 ;
            RECT 6.250 3.455 6.510 5.505 ;
            RECT 6.680 4.495 6.940 6.965 ;
            RECT 6.680 2.995 6.940 5.505 ;
            RECT 7.110 4.495 7.370 6.965 ;
            RECT 7.110 2.995 7.370 5.505 ;
            RECT 5.555 8.265 5.875 8.585 ;
            RECT 4.305 8.265 4.625 8.585 ;
            RECT 5.555 8.265 5.875 9.005 ;
            RECT 3.040 8.825 3.300 10.455 ;
            RECT 3.470 8.825 3.730 10.915 ;
            RECT 3.900 8.825 4.160 10.455 ;
            RECT 6.020 8.825 6.280 10.455 ;
            RECT 6.450 8.825 6.710 10.915 ;
            RECT 6.880 8.825 7.140 10.455 ;
            RECT 4.930 11.055 5.250 11.375 ;
            RECT 5.555 12.745 5.875 13.065 ;
            RECT 4.305 12.745 4.625 13.065 ;
            RECT 5.555 12.745 5.875 13.485 ;
            RECT 1.455 11.735 1.715 14.745 ;
            RECT 1.885 11.735 2.145 14.365 ;
            RECT 2.445 11.735 2.705 14.745 ;
            RECT 2.875 11.735 3.135 13.905 ;
            RECT 3.435 11.615 3.695 14.745 ;
            RECT 3.865 11.615 4.125 13.905 ;
            RECT 6.055 11.615 6.315 13.905 ;
            RECT 6.485 11.615 6.745 14.745 ;
            RECT 7.045 11.735 7.305 13.905 ;
            RECT 7.475 11.735 7.735 14.745 ;
            RECT 8.035 11.735 8.295 14.365 ;
            RECT 8.465 11.735 8.725 14.745 ;
        LAYER met2 ;
            RECT 4.905 0.785 5.275 1.065 ;
            RECT 7.485 3.935 8.925 4.215 ;
            RECT 1.255 5.785 2.695 6.065 ;
            RECT 0.625 3.935 2.695 4.215 ;
            RECT 7.485 5.785 9.555 6.065 ;
            RECT 4.280 8.285 6.215 8.565 ;
            RECT 3.965 8.705 5.900 8.985 ;
            RECT 4.905 11.075 5.275 11.355 ;
            RECT 4.280 12.765 6.215 13.045 ;
            RECT 3.965 13.185 5.900 13.465 ;
            RECT 0.625 2.555 5.275 2.835 ;
            RECT 4.905 2.555 9.555 2.835 ;
            RECT 0.625 7.125 5.275 7.405 ;
            RECT 4.905 7.125 9.555 7.405 ;
            RECT 2.755 3.015 7.425 3.295 ;
            RECT 6.195 3.475 8.295 3.755 ;
            RECT 4.475 3.475 8.295 3.755 ;
            RECT 1.885 6.205 3.985 6.485 ;
            RECT 1.885 6.205 5.705 6.485 ;
            RECT 2.755 6.665 7.425 6.945 ;
            RECT 2.515 10.155 3.355 10.435 ;
            RECT 2.515 10.155 4.335 10.435 ;
            RECT 6.825 10.155 7.665 10.435 ;
            RECT 5.845 10.155 7.665 10.435 ;
            RECT 6.395 10.615 8.295 10.895 ;
            RECT 6.395 10.615 8.295 10.895 ;
            RECT 1.885 10.615 3.785 10.895 ;
            RECT 1.885 10.615 3.785 10.895 ;
            RECT 2.515 13.605 3.190 13.885 ;
            RECT 2.515 13.605 4.335 13.885 ;
            RECT 6.990 13.605 7.665 13.885 ;
            RECT 5.845 13.605 7.665 13.885 ;
            RECT 7.925 14.065 8.350 14.345 ;
            RECT 7.925 14.065 8.350 14.345 ;
            RECT 1.830 14.065 2.255 14.345 ;
            RECT 1.830 14.065 2.255 14.345 ;
            RECT 0.625 0.245 1.625 0.525 ;
            RECT 8.555 0.245 9.555 0.525 ;
        LAYER met3 ;
            RECT 5.865 8.260 6.195 10.460 ;
            RECT 3.985 8.260 4.315 10.460 ;
            RECT 5.865 12.740 6.195 13.910 ;
            RECT 3.985 12.740 4.315 13.910 ;
            RECT 7.945 3.445 8.275 14.375 ;
            RECT 1.905 3.445 2.235 14.375 ;
            RECT 0.645 0.215 0.975 7.435 ;
            RECT 9.205 0.215 9.535 7.435 ;
    END
END sa_latch
END LIBRARY
