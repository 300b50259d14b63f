VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__fa28_1
    CLASS CORE  ;
    FOREIGN gatelabs__fa28_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.820 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.875 1.195 2.045 1.525 ;
                RECT 3.795 1.195 3.965 1.525 ;
                RECT 5.235 1.195 5.405 1.525 ;
                RECT 6.675 1.195 6.845 1.525 ;
                RECT 1.875 0.765 2.045 1.445 ;
                RECT 1.875 0.765 2.525 0.935 ;
                RECT 3.795 1.275 3.965 1.615 ;
                RECT 3.795 1.445 3.965 1.955 ;
                RECT 3.795 1.785 5.405 1.955 ;
                RECT 5.235 1.275 5.405 1.955 ;
                RECT 5.235 0.765 5.405 1.445 ;
                RECT 5.235 0.765 6.845 0.935 ;
                RECT 6.675 0.765 6.845 1.445 ;
                RECT 2.355 0.765 2.525 0.935 ;
                RECT 3.795 1.445 3.965 1.615 ;
            LAYER met1 ;
                RECT 2.370 0.780 2.990 0.920 ;
                RECT 2.850 0.780 2.990 1.600 ;
                RECT 2.850 1.460 3.950 1.600 ;
                RECT 2.295 0.735 2.585 0.965 ;
                RECT 3.735 1.415 4.025 1.645 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.355 1.195 2.525 1.525 ;
                RECT 4.275 1.195 4.445 1.525 ;
                RECT 5.715 1.195 5.885 1.525 ;
                RECT 7.155 1.195 7.325 1.525 ;
                RECT 2.355 1.275 2.525 1.615 ;
                RECT 4.275 1.275 4.445 1.615 ;
                RECT 5.715 1.275 5.885 1.615 ;
                RECT 5.715 1.445 5.885 1.955 ;
                RECT 5.715 1.785 7.325 1.955 ;
                RECT 7.155 1.615 7.325 1.955 ;
                RECT 7.155 1.615 7.565 1.785 ;
                RECT 7.395 1.275 7.565 1.785 ;
                RECT 7.155 1.275 7.565 1.445 ;
                RECT 2.355 1.445 2.525 1.615 ;
                RECT 4.275 1.445 4.445 1.615 ;
                RECT 5.715 1.445 5.885 1.615 ;
                RECT 7.275 1.700 7.445 1.870 ;
                RECT 7.155 1.525 7.325 1.615 ;
                RECT 7.325 1.275 7.395 1.525 ;
                RECT 7.325 1.525 7.395 1.615 ;
            LAYER met1 ;
                RECT 2.370 1.460 2.510 1.940 ;
                RECT 2.370 1.800 2.750 1.940 ;
                RECT 2.610 1.800 2.750 2.110 ;
                RECT 2.610 1.970 3.230 2.110 ;
                RECT 3.090 1.800 3.230 2.110 ;
                RECT 3.090 1.800 4.430 1.940 ;
                RECT 4.290 1.460 4.430 1.940 ;
                RECT 4.290 1.460 4.670 1.600 ;
                RECT 4.530 1.460 4.670 1.770 ;
                RECT 4.530 1.630 5.630 1.770 ;
                RECT 5.490 1.460 5.630 1.770 ;
                RECT 5.490 1.460 5.870 1.600 ;
                RECT 2.325 1.385 2.555 1.675 ;
                RECT 4.215 1.415 4.505 1.645 ;
                RECT 5.655 1.415 5.945 1.645 ;
                RECT 2.490 1.885 2.630 2.025 ;
                RECT 2.510 1.665 2.655 1.810 ;
                RECT 4.410 1.715 4.550 1.855 ;
                RECT 2.370 1.675 2.555 1.800 ;
                RECT 4.430 1.460 4.530 1.770 ;
                RECT 4.430 1.630 4.530 1.770 ;
                RECT 4.410 1.600 4.550 1.715 ;
                RECT 4.505 1.460 4.530 1.645 ;
                RECT 4.505 1.630 4.530 1.645 ;
                RECT 5.630 1.630 5.655 1.645 ;
                RECT 5.630 1.460 5.655 1.645 ;
                RECT 4.410 1.645 4.505 1.715 ;
        END
    END B
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.835 1.195 3.005 1.525 ;
                RECT 4.755 1.195 4.925 1.525 ;
                RECT 6.195 1.195 6.365 1.525 ;
                RECT 2.835 0.765 3.005 1.445 ;
                RECT 2.835 0.765 4.925 0.935 ;
                RECT 4.755 0.765 4.925 1.445 ;
                RECT 6.195 1.105 6.365 1.445 ;
                RECT 4.755 1.105 4.925 1.275 ;
                RECT 6.195 1.105 6.365 1.275 ;
            LAYER met1 ;
                RECT 4.770 1.120 6.350 1.260 ;
                RECT 4.695 1.075 4.985 1.305 ;
                RECT 6.135 1.075 6.425 1.305 ;
        END
    END CIN
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.155 0.255 1.325 0.585 ;
                RECT 1.155 2.135 1.325 2.465 ;
                RECT 1.155 0.255 1.325 0.935 ;
                RECT 1.155 2.125 1.325 2.465 ;
                RECT 1.155 0.765 1.325 0.935 ;
                RECT 1.155 2.125 1.325 2.295 ;
            LAYER met1 ;
                RECT 1.170 0.780 1.310 2.280 ;
                RECT 1.095 0.735 1.385 0.965 ;
                RECT 1.095 2.095 1.385 2.325 ;
        END
    END COUT
    PIN SUM
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.195 0.255 0.365 0.585 ;
                RECT 0.195 2.135 0.365 2.465 ;
                RECT 0.195 0.255 0.365 0.595 ;
                RECT 0.195 1.785 0.365 2.465 ;
                RECT 0.195 0.425 0.365 0.595 ;
                RECT 0.195 1.785 0.365 1.955 ;
            LAYER met1 ;
                RECT 0.210 0.440 0.350 1.940 ;
                RECT 0.135 0.395 0.425 0.625 ;
                RECT 0.165 1.725 0.395 2.015 ;
        END
    END SUM
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 7.820 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 7.820 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 8.010 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 7.820 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 1.635 0.255 1.805 0.585 ;
            RECT 3.075 0.255 3.245 0.585 ;
            RECT 3.555 0.255 3.725 0.585 ;
            RECT 4.035 0.255 4.205 0.585 ;
            RECT 4.515 0.255 4.685 0.585 ;
            RECT 4.995 0.255 5.165 0.585 ;
            RECT 5.955 0.255 6.125 0.585 ;
            RECT 6.435 0.255 6.605 0.585 ;
            RECT 6.915 0.255 7.085 0.585 ;
            RECT 7.395 0.255 7.565 0.585 ;
            RECT 0.675 2.135 0.845 2.465 ;
            RECT 1.635 2.135 1.805 2.465 ;
            RECT 3.075 2.135 3.245 2.465 ;
            RECT 3.555 2.135 3.725 2.465 ;
            RECT 4.035 2.135 4.205 2.465 ;
            RECT 4.515 2.135 4.685 2.465 ;
            RECT 4.995 2.135 5.165 2.465 ;
            RECT 5.955 2.135 6.125 2.465 ;
            RECT 6.435 2.135 6.605 2.465 ;
            RECT 6.915 2.135 7.085 2.465 ;
            RECT 7.395 2.135 7.565 2.465 ;
            RECT 0.435 1.195 0.605 1.525 ;
            RECT 0.915 1.195 1.085 1.525 ;
            RECT 1.395 1.195 1.565 1.525 ;
            RECT 3.315 1.195 3.485 1.525 ;
            RECT 0.000 -0.085 7.820 0.085 ;
            RECT 0.000 2.635 7.820 2.805 ;
            RECT 5.475 0.255 6.125 0.425 ;
            RECT 5.475 0.255 5.645 0.595 ;
            RECT 3.315 1.105 3.485 1.445 ;
            RECT 3.315 1.275 3.485 1.955 ;
            RECT 1.395 1.785 3.485 1.955 ;
            RECT 1.395 1.615 1.565 1.955 ;
            RECT 0.915 1.615 1.565 1.785 ;
            RECT 0.915 1.275 1.085 1.785 ;
            RECT 0.915 1.275 1.565 1.445 ;
            RECT 5.715 2.125 5.885 2.465 ;
            RECT 5.715 2.295 6.125 2.465 ;
            RECT 5.475 0.425 5.645 0.595 ;
            RECT 3.315 1.105 3.485 1.275 ;
            RECT 5.715 2.125 5.885 2.295 ;
            RECT 6.435 0.255 6.605 0.595 ;
            RECT 7.395 0.255 7.565 0.595 ;
            RECT 6.435 0.425 6.605 0.595 ;
            RECT 7.395 0.425 7.565 0.595 ;
            RECT 3.555 0.255 3.725 0.595 ;
            RECT 4.515 0.255 4.685 0.595 ;
            RECT 3.555 0.425 3.725 0.595 ;
            RECT 4.515 0.425 4.685 0.595 ;
            RECT 6.435 2.125 6.605 2.465 ;
            RECT 7.395 2.125 7.565 2.465 ;
            RECT 6.435 2.125 6.605 2.295 ;
            RECT 7.395 2.125 7.565 2.295 ;
            RECT 3.555 2.125 3.725 2.465 ;
            RECT 4.515 2.125 4.685 2.465 ;
            RECT 3.555 2.125 3.725 2.295 ;
            RECT 4.515 2.125 4.685 2.295 ;
            RECT 3.075 0.255 3.245 0.595 ;
            RECT 2.835 0.425 3.245 0.595 ;
            RECT 2.115 2.125 3.245 2.295 ;
            RECT 3.075 2.125 3.245 2.465 ;
            RECT 0.195 0.765 0.845 0.935 ;
            RECT 0.195 0.765 0.365 1.445 ;
            RECT 0.195 1.275 0.605 1.445 ;
            RECT 2.835 0.425 3.005 0.595 ;
            RECT 2.115 2.125 2.285 2.295 ;
            RECT 0.675 0.765 0.845 0.935 ;
            RECT 0.675 -0.085 0.845 0.425 ;
            RECT 0.675 -0.085 1.805 0.085 ;
            RECT 1.635 -0.085 1.805 0.425 ;
            RECT 1.635 -0.085 4.205 0.085 ;
            RECT 4.035 -0.085 4.205 0.425 ;
            RECT 4.035 -0.085 5.165 0.085 ;
            RECT 4.995 -0.085 5.165 0.425 ;
            RECT 4.995 -0.085 7.085 0.085 ;
            RECT 6.915 -0.085 7.085 0.425 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 1.805 2.805 ;
            RECT 1.635 2.295 1.805 2.805 ;
            RECT 1.635 2.635 4.205 2.805 ;
            RECT 4.035 2.295 4.205 2.805 ;
            RECT 4.035 2.635 5.165 2.805 ;
            RECT 4.995 2.295 5.165 2.805 ;
            RECT 4.995 2.635 7.085 2.805 ;
            RECT 6.915 2.295 7.085 2.805 ;
            RECT 5.885 2.135 5.955 2.465 ;
            RECT 5.885 2.135 5.955 2.295 ;
            RECT 0.365 1.195 0.435 1.445 ;
            RECT 1.395 1.525 1.565 1.615 ;
        LAYER met1 ;
            RECT 5.490 0.440 5.630 0.920 ;
            RECT 3.810 0.780 5.630 0.920 ;
            RECT 3.810 0.780 3.950 1.260 ;
            RECT 3.330 1.120 3.950 1.260 ;
            RECT 5.490 0.780 6.830 0.920 ;
            RECT 6.690 0.780 6.830 1.090 ;
            RECT 6.690 0.950 7.550 1.090 ;
            RECT 7.410 0.950 7.550 1.770 ;
            RECT 6.210 1.630 7.550 1.770 ;
            RECT 6.210 1.630 6.350 1.940 ;
            RECT 5.970 1.800 6.350 1.940 ;
            RECT 5.970 1.800 6.110 2.110 ;
            RECT 5.730 1.970 6.110 2.110 ;
            RECT 5.730 1.970 5.870 2.280 ;
            RECT 5.415 0.395 5.705 0.625 ;
            RECT 3.255 1.075 3.545 1.305 ;
            RECT 5.655 2.095 5.945 2.325 ;
            RECT 6.450 0.440 7.550 0.580 ;
            RECT 6.375 0.395 6.665 0.625 ;
            RECT 7.335 0.395 7.625 0.625 ;
            RECT 3.570 0.440 4.670 0.580 ;
            RECT 3.495 0.395 3.785 0.625 ;
            RECT 4.455 0.395 4.745 0.625 ;
            RECT 6.450 2.140 7.550 2.280 ;
            RECT 6.375 2.095 6.665 2.325 ;
            RECT 7.335 2.095 7.625 2.325 ;
            RECT 3.570 2.140 4.670 2.280 ;
            RECT 3.495 2.095 3.785 2.325 ;
            RECT 4.455 2.095 4.745 2.325 ;
            RECT 1.890 0.440 2.990 0.580 ;
            RECT 1.890 0.440 2.030 2.280 ;
            RECT 1.890 2.140 2.270 2.280 ;
            RECT 0.690 0.440 2.030 0.580 ;
            RECT 0.690 0.440 0.830 0.920 ;
            RECT 2.775 0.395 3.065 0.625 ;
            RECT 2.055 2.095 2.345 2.325 ;
            RECT 0.645 0.705 0.875 0.995 ;
            RECT 6.090 1.715 6.230 1.855 ;
            RECT 6.090 1.885 6.230 2.025 ;
            RECT 5.850 1.885 5.990 2.025 ;
            RECT 2.030 2.095 2.055 2.280 ;
            RECT 0.690 0.580 0.875 0.705 ;
        LAYER mcon ;
            RECT 4.755 1.105 4.925 1.275 ;
            RECT 6.195 1.105 6.365 1.275 ;
            RECT 5.475 0.425 5.645 0.595 ;
            RECT 3.315 1.105 3.485 1.275 ;
            RECT 5.715 2.125 5.885 2.295 ;
            RECT 0.195 0.425 0.365 0.595 ;
            RECT 0.195 1.785 0.365 1.955 ;
            RECT 6.435 0.425 6.605 0.595 ;
            RECT 7.395 0.425 7.565 0.595 ;
            RECT 3.555 0.425 3.725 0.595 ;
            RECT 4.515 0.425 4.685 0.595 ;
            RECT 6.435 2.125 6.605 2.295 ;
            RECT 7.395 2.125 7.565 2.295 ;
            RECT 2.355 1.445 2.525 1.615 ;
            RECT 4.275 1.445 4.445 1.615 ;
            RECT 5.715 1.445 5.885 1.615 ;
            RECT 3.555 2.125 3.725 2.295 ;
            RECT 4.515 2.125 4.685 2.295 ;
            RECT 1.155 0.765 1.325 0.935 ;
            RECT 1.155 2.125 1.325 2.295 ;
            RECT 2.355 0.765 2.525 0.935 ;
            RECT 3.795 1.445 3.965 1.615 ;
            RECT 2.835 0.425 3.005 0.595 ;
            RECT 2.115 2.125 2.285 2.295 ;
            RECT 0.675 0.765 0.845 0.935 ;
    END
END gatelabs__fa28_1
END LIBRARY

