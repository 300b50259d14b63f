VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__fa28_2
    CLASS CORE  ;
    FOREIGN gatelabs__fa28_2  ;
    ORIGIN 0.000 0.000 ;
    SIZE 8.280 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.355 1.195 2.525 1.525 ;
                RECT 4.275 1.195 4.445 1.525 ;
                RECT 5.715 1.195 5.885 1.525 ;
                RECT 7.155 1.195 7.325 1.525 ;
                RECT 2.355 0.765 2.525 1.445 ;
                RECT 2.355 0.765 4.445 0.935 ;
                RECT 4.275 0.765 4.445 1.445 ;
                RECT 4.275 1.275 4.445 1.955 ;
                RECT 4.275 1.785 5.885 1.955 ;
                RECT 5.715 1.275 5.885 1.955 ;
                RECT 5.715 1.785 6.605 1.955 ;
                RECT 6.435 1.785 6.605 1.955 ;
                RECT 7.155 1.275 7.325 1.445 ;
            LAYER met1 ;
                RECT 6.450 1.800 7.550 1.940 ;
                RECT 7.410 1.290 7.550 1.940 ;
                RECT 7.170 1.290 7.550 1.430 ;
                RECT 6.375 1.755 6.665 1.985 ;
                RECT 7.095 1.245 7.385 1.475 ;
                RECT 7.385 1.290 7.410 1.475 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.835 1.195 3.005 1.525 ;
                RECT 4.755 1.195 4.925 1.525 ;
                RECT 6.195 1.195 6.365 1.525 ;
                RECT 7.635 1.195 7.805 1.525 ;
                RECT 5.475 0.765 6.365 0.935 ;
                RECT 6.195 0.765 6.365 1.445 ;
                RECT 6.195 0.765 7.805 0.935 ;
                RECT 7.635 0.765 7.805 1.445 ;
                RECT 4.755 0.765 5.645 0.935 ;
                RECT 4.755 0.765 4.925 1.445 ;
                RECT 2.835 1.275 3.005 1.445 ;
                RECT 5.475 0.765 5.645 0.935 ;
            LAYER met1 ;
                RECT 2.850 0.780 2.990 1.430 ;
                RECT 2.850 0.780 3.230 0.920 ;
                RECT 3.090 0.610 3.230 0.920 ;
                RECT 3.090 0.610 3.710 0.750 ;
                RECT 3.570 0.610 3.710 0.920 ;
                RECT 3.570 0.780 5.630 0.920 ;
                RECT 2.805 1.215 3.035 1.505 ;
                RECT 5.415 0.735 5.705 0.965 ;
                RECT 2.970 0.695 3.110 0.835 ;
        END
    END B
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.315 1.195 3.485 1.525 ;
                RECT 5.235 1.195 5.405 1.525 ;
                RECT 6.675 1.195 6.845 1.525 ;
                RECT 3.315 1.105 3.485 1.445 ;
                RECT 6.675 1.105 6.845 1.445 ;
                RECT 3.315 1.105 3.485 1.275 ;
                RECT 5.235 1.275 5.405 1.445 ;
                RECT 6.675 1.105 6.845 1.275 ;
            LAYER met1 ;
                RECT 3.330 1.120 4.670 1.260 ;
                RECT 4.530 1.120 4.670 1.430 ;
                RECT 4.530 1.290 5.390 1.430 ;
                RECT 5.250 1.290 5.870 1.430 ;
                RECT 5.730 1.120 5.870 1.430 ;
                RECT 5.730 1.120 6.830 1.260 ;
                RECT 3.255 1.075 3.545 1.305 ;
                RECT 5.175 1.245 5.465 1.475 ;
                RECT 6.615 1.075 6.905 1.305 ;
        END
    END CIN
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.635 0.255 1.805 0.585 ;
                RECT 1.635 2.135 1.805 2.465 ;
                RECT 1.635 0.255 1.805 0.935 ;
                RECT 1.395 0.765 1.805 0.935 ;
                RECT 1.635 2.125 1.805 2.465 ;
                RECT 1.395 0.765 1.565 0.935 ;
                RECT 1.635 2.125 1.805 2.295 ;
            LAYER met1 ;
                RECT 1.170 0.780 1.550 0.920 ;
                RECT 1.170 0.780 1.310 2.110 ;
                RECT 1.170 1.970 1.550 2.110 ;
                RECT 1.410 1.970 1.550 2.280 ;
                RECT 1.410 2.140 1.790 2.280 ;
                RECT 1.335 0.735 1.625 0.965 ;
                RECT 1.575 2.095 1.865 2.325 ;
                RECT 1.290 2.055 1.430 2.195 ;
                RECT 1.310 0.780 1.335 0.965 ;
                RECT 1.550 2.095 1.575 2.110 ;
                RECT 1.550 2.095 1.575 2.280 ;
        END
    END COUT
    PIN SUM
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.675 0.255 0.845 0.585 ;
                RECT 0.675 2.135 0.845 2.465 ;
                RECT 0.675 0.255 0.845 0.935 ;
                RECT 0.195 0.765 0.845 0.935 ;
                RECT 0.675 1.955 0.845 2.465 ;
                RECT 0.195 0.765 0.365 0.935 ;
                RECT 0.675 1.955 0.845 2.125 ;
            LAYER met1 ;
                RECT 0.210 0.780 0.350 2.110 ;
                RECT 0.210 1.970 0.830 2.110 ;
                RECT 0.165 0.705 0.395 0.995 ;
                RECT 0.615 1.925 0.905 2.155 ;
        END
    END SUM
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 8.280 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 8.280 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 8.470 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 8.280 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.195 0.255 0.365 0.585 ;
            RECT 1.155 0.255 1.325 0.585 ;
            RECT 2.115 0.255 2.285 0.585 ;
            RECT 3.555 0.255 3.725 0.585 ;
            RECT 4.035 0.255 4.205 0.585 ;
            RECT 4.515 0.255 4.685 0.585 ;
            RECT 4.995 0.255 5.165 0.585 ;
            RECT 5.475 0.255 5.645 0.585 ;
            RECT 6.435 0.255 6.605 0.585 ;
            RECT 6.915 0.255 7.085 0.585 ;
            RECT 7.395 0.255 7.565 0.585 ;
            RECT 7.875 0.255 8.045 0.585 ;
            RECT 0.195 2.135 0.365 2.465 ;
            RECT 1.155 2.135 1.325 2.465 ;
            RECT 2.115 2.135 2.285 2.465 ;
            RECT 3.555 2.135 3.725 2.465 ;
            RECT 4.035 2.135 4.205 2.465 ;
            RECT 4.515 2.135 4.685 2.465 ;
            RECT 4.995 2.135 5.165 2.465 ;
            RECT 5.475 2.135 5.645 2.465 ;
            RECT 6.435 2.135 6.605 2.465 ;
            RECT 6.915 2.135 7.085 2.465 ;
            RECT 7.395 2.135 7.565 2.465 ;
            RECT 7.875 2.135 8.045 2.465 ;
            RECT 0.435 1.195 0.605 1.525 ;
            RECT 0.915 1.195 1.085 1.525 ;
            RECT 1.395 1.195 1.565 1.525 ;
            RECT 1.875 1.195 2.045 1.525 ;
            RECT 3.795 1.195 3.965 1.525 ;
            RECT 0.000 -0.085 8.280 0.085 ;
            RECT 0.000 2.635 8.280 2.805 ;
            RECT 4.035 0.255 4.205 0.595 ;
            RECT 4.995 0.255 5.165 0.595 ;
            RECT 4.035 0.425 4.205 0.595 ;
            RECT 4.995 0.425 5.165 0.595 ;
            RECT 6.915 1.785 7.085 2.465 ;
            RECT 6.915 1.785 8.045 1.955 ;
            RECT 7.875 1.785 8.045 2.465 ;
            RECT 4.035 2.125 4.205 2.465 ;
            RECT 4.995 2.125 5.165 2.465 ;
            RECT 4.035 2.125 4.205 2.295 ;
            RECT 4.995 2.125 5.165 2.295 ;
            RECT 3.555 0.255 3.725 0.595 ;
            RECT 2.595 0.425 3.725 0.595 ;
            RECT 2.595 2.125 2.765 2.465 ;
            RECT 2.595 2.295 3.725 2.465 ;
            RECT 0.675 1.105 0.845 1.445 ;
            RECT 0.435 1.275 0.845 1.445 ;
            RECT 0.675 1.275 1.085 1.445 ;
            RECT 2.595 0.425 2.765 0.595 ;
            RECT 2.595 2.125 2.765 2.295 ;
            RECT 0.675 1.105 0.845 1.275 ;
            RECT 6.915 0.255 7.085 0.595 ;
            RECT 7.875 0.255 8.045 0.595 ;
            RECT 6.915 0.425 7.085 0.595 ;
            RECT 7.875 0.425 8.045 0.595 ;
            RECT 5.955 0.255 6.605 0.425 ;
            RECT 5.955 0.255 6.125 0.595 ;
            RECT 5.955 2.125 6.365 2.295 ;
            RECT 6.195 2.125 6.365 2.465 ;
            RECT 6.195 2.295 6.605 2.465 ;
            RECT 3.795 1.275 3.965 1.615 ;
            RECT 1.875 1.785 3.245 1.955 ;
            RECT 1.875 1.615 2.045 1.955 ;
            RECT 1.395 1.615 2.045 1.785 ;
            RECT 1.395 1.275 1.565 1.785 ;
            RECT 1.395 1.445 2.045 1.615 ;
            RECT 1.875 1.275 2.045 1.615 ;
            RECT 5.955 0.425 6.125 0.595 ;
            RECT 5.955 2.125 6.125 2.295 ;
            RECT 3.795 1.445 3.965 1.615 ;
            RECT 3.075 1.785 3.245 1.955 ;
            RECT 0.195 -0.085 0.365 0.425 ;
            RECT 0.195 -0.085 1.325 0.085 ;
            RECT 1.155 -0.085 1.325 0.425 ;
            RECT 1.155 -0.085 2.285 0.085 ;
            RECT 2.115 -0.085 2.285 0.425 ;
            RECT 2.115 -0.085 4.685 0.085 ;
            RECT 4.515 -0.085 4.685 0.425 ;
            RECT 4.515 -0.085 5.645 0.085 ;
            RECT 5.475 -0.085 5.645 0.425 ;
            RECT 5.475 -0.085 7.565 0.085 ;
            RECT 7.395 -0.085 7.565 0.425 ;
            RECT 0.195 2.295 0.365 2.805 ;
            RECT 0.195 2.635 1.325 2.805 ;
            RECT 1.155 2.295 1.325 2.805 ;
            RECT 1.155 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 2.115 2.635 4.685 2.805 ;
            RECT 4.515 2.295 4.685 2.805 ;
            RECT 4.515 2.635 5.645 2.805 ;
            RECT 5.475 2.295 5.645 2.805 ;
            RECT 5.475 2.635 7.565 2.805 ;
            RECT 7.395 2.295 7.565 2.805 ;
            RECT 6.075 2.210 6.245 2.380 ;
            RECT 6.365 2.135 6.435 2.295 ;
            RECT 6.365 2.135 6.435 2.465 ;
            RECT 0.605 1.195 0.675 1.445 ;
            RECT 0.605 1.195 0.675 1.275 ;
            RECT 0.845 1.195 0.915 1.445 ;
            RECT 0.845 1.195 0.915 1.275 ;
        LAYER met1 ;
            RECT 4.050 0.440 5.150 0.580 ;
            RECT 3.975 0.395 4.265 0.625 ;
            RECT 4.935 0.395 5.225 0.625 ;
            RECT 4.050 2.140 5.150 2.280 ;
            RECT 3.975 2.095 4.265 2.325 ;
            RECT 4.935 2.095 5.225 2.325 ;
            RECT 2.370 0.440 2.750 0.580 ;
            RECT 2.370 0.440 2.510 2.280 ;
            RECT 2.370 2.140 2.750 2.280 ;
            RECT 1.890 0.610 2.510 0.750 ;
            RECT 1.890 0.440 2.030 0.750 ;
            RECT 0.690 0.440 2.030 0.580 ;
            RECT 0.690 0.440 0.830 1.260 ;
            RECT 2.535 0.395 2.825 0.625 ;
            RECT 2.535 2.095 2.825 2.325 ;
            RECT 0.645 1.045 0.875 1.335 ;
            RECT 6.930 0.440 8.030 0.580 ;
            RECT 6.855 0.395 7.145 0.625 ;
            RECT 7.815 0.395 8.105 0.625 ;
            RECT 5.970 0.440 6.110 0.750 ;
            RECT 5.970 0.610 6.350 0.750 ;
            RECT 6.210 0.610 6.350 0.920 ;
            RECT 6.210 0.780 8.030 0.920 ;
            RECT 7.890 0.780 8.030 2.280 ;
            RECT 5.970 2.140 8.030 2.280 ;
            RECT 5.970 1.630 6.110 2.280 ;
            RECT 4.050 1.630 6.110 1.770 ;
            RECT 4.050 1.460 4.190 1.770 ;
            RECT 3.810 1.460 4.190 1.600 ;
            RECT 4.050 1.630 4.190 1.940 ;
            RECT 3.570 1.800 4.190 1.940 ;
            RECT 3.570 1.800 3.710 2.280 ;
            RECT 3.090 2.140 3.710 2.280 ;
            RECT 3.090 1.800 3.230 2.280 ;
            RECT 5.895 0.395 6.185 0.625 ;
            RECT 5.895 2.095 6.185 2.325 ;
            RECT 3.735 1.415 4.025 1.645 ;
            RECT 3.045 1.725 3.275 2.015 ;
            RECT 6.090 0.695 6.230 0.835 ;
            RECT 2.510 0.440 2.535 0.625 ;
            RECT 2.510 2.095 2.535 2.280 ;
            RECT 2.510 0.610 2.535 0.625 ;
            RECT 4.025 1.630 4.050 1.645 ;
            RECT 4.025 1.460 4.050 1.645 ;
            RECT 3.090 2.015 3.275 2.140 ;
        LAYER mcon ;
            RECT 4.035 0.425 4.205 0.595 ;
            RECT 4.995 0.425 5.165 0.595 ;
            RECT 0.195 0.765 0.365 0.935 ;
            RECT 0.675 1.955 0.845 2.125 ;
            RECT 6.435 1.785 6.605 1.955 ;
            RECT 7.155 1.275 7.325 1.445 ;
            RECT 4.035 2.125 4.205 2.295 ;
            RECT 4.995 2.125 5.165 2.295 ;
            RECT 1.395 0.765 1.565 0.935 ;
            RECT 1.635 2.125 1.805 2.295 ;
            RECT 2.835 1.275 3.005 1.445 ;
            RECT 5.475 0.765 5.645 0.935 ;
            RECT 2.595 0.425 2.765 0.595 ;
            RECT 2.595 2.125 2.765 2.295 ;
            RECT 0.675 1.105 0.845 1.275 ;
            RECT 3.315 1.105 3.485 1.275 ;
            RECT 5.235 1.275 5.405 1.445 ;
            RECT 6.675 1.105 6.845 1.275 ;
            RECT 6.915 0.425 7.085 0.595 ;
            RECT 7.875 0.425 8.045 0.595 ;
            RECT 5.955 0.425 6.125 0.595 ;
            RECT 5.955 2.125 6.125 2.295 ;
            RECT 3.795 1.445 3.965 1.615 ;
            RECT 3.075 1.785 3.245 1.955 ;
    END
END gatelabs__fa28_2
END LIBRARY

