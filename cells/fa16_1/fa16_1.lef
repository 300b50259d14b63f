VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__fa16_1
    CLASS CORE  ;
    FOREIGN gatelabs__fa16_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.360 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.555 0.255 3.725 0.585 ;
                RECT 4.035 2.135 4.205 2.465 ;
                RECT 0.915 1.195 1.085 1.525 ;
                RECT 2.835 1.195 3.005 1.525 ;
                RECT 3.555 0.255 3.725 0.595 ;
                RECT 2.835 1.105 3.005 1.445 ;
                RECT 2.835 1.275 3.005 1.955 ;
                RECT 3.795 2.125 3.965 2.465 ;
                RECT 3.795 2.295 4.205 2.465 ;
                RECT 0.915 1.275 1.085 1.615 ;
                RECT 3.555 0.425 3.725 0.595 ;
                RECT 2.835 1.105 3.005 1.275 ;
                RECT 2.835 1.785 3.005 1.955 ;
                RECT 3.795 2.125 3.965 2.295 ;
                RECT 0.915 1.445 1.085 1.615 ;
                RECT 3.965 2.135 4.035 2.465 ;
                RECT 3.965 2.135 4.035 2.295 ;
            LAYER met1 ;
                RECT 3.090 0.440 3.710 0.580 ;
                RECT 3.090 0.440 3.230 1.260 ;
                RECT 2.850 1.120 3.230 1.260 ;
                RECT 2.850 1.800 3.950 1.940 ;
                RECT 3.810 1.800 3.950 2.280 ;
                RECT 1.170 1.800 2.990 1.940 ;
                RECT 1.170 1.460 1.310 1.940 ;
                RECT 0.930 1.460 1.310 1.600 ;
                RECT 3.495 0.395 3.785 0.625 ;
                RECT 2.775 1.075 3.065 1.305 ;
                RECT 2.775 1.755 3.065 1.985 ;
                RECT 3.735 2.095 4.025 2.325 ;
                RECT 0.855 1.415 1.145 1.645 ;
                RECT 3.065 1.075 3.090 1.260 ;
                RECT 1.145 1.460 1.170 1.645 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.595 0.255 2.765 0.585 ;
                RECT 1.395 1.195 1.565 1.525 ;
                RECT 3.315 1.195 3.485 1.525 ;
                RECT 2.355 0.255 2.765 0.425 ;
                RECT 2.355 0.255 2.525 0.595 ;
                RECT 1.395 0.765 1.565 1.445 ;
                RECT 3.315 1.275 3.485 1.615 ;
                RECT 2.355 0.425 2.525 0.595 ;
                RECT 1.395 0.765 1.565 0.935 ;
                RECT 3.315 1.445 3.485 1.615 ;
                RECT 2.525 0.255 2.595 0.585 ;
                RECT 2.525 0.425 2.595 0.585 ;
            LAYER met1 ;
                RECT 2.370 0.440 2.510 0.750 ;
                RECT 2.130 0.610 2.510 0.750 ;
                RECT 2.130 0.610 2.270 0.920 ;
                RECT 1.410 0.780 2.270 0.920 ;
                RECT 2.130 0.780 2.270 1.260 ;
                RECT 2.130 1.120 2.510 1.260 ;
                RECT 2.370 1.120 2.510 1.600 ;
                RECT 2.370 1.460 3.470 1.600 ;
                RECT 2.295 0.395 2.585 0.625 ;
                RECT 1.335 0.735 1.625 0.965 ;
                RECT 3.255 1.415 3.545 1.645 ;
                RECT 2.250 0.695 2.390 0.835 ;
        END
    END B
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.515 0.255 4.685 0.585 ;
                RECT 4.995 2.135 5.165 2.465 ;
                RECT 5.955 2.135 6.125 2.465 ;
                RECT 5.235 1.195 5.405 1.525 ;
                RECT 6.675 1.195 6.845 1.525 ;
                RECT 4.515 0.255 4.685 0.595 ;
                RECT 5.235 1.275 5.645 1.445 ;
                RECT 5.475 1.275 5.645 2.125 ;
                RECT 5.475 1.955 6.125 2.125 ;
                RECT 5.955 1.955 6.125 2.465 ;
                RECT 4.995 2.295 6.125 2.465 ;
                RECT 5.955 1.785 6.125 2.125 ;
                RECT 5.955 1.785 6.845 1.955 ;
                RECT 6.675 1.275 6.845 1.955 ;
                RECT 4.515 0.425 4.685 0.595 ;
                RECT 5.235 1.275 5.405 1.445 ;
                RECT 5.405 1.275 5.475 1.525 ;
            LAYER met1 ;
                RECT 4.530 0.440 4.670 0.920 ;
                RECT 4.530 0.780 5.150 0.920 ;
                RECT 5.010 0.780 5.150 1.430 ;
                RECT 5.010 1.290 5.390 1.430 ;
                RECT 4.455 0.395 4.745 0.625 ;
                RECT 5.175 1.245 5.465 1.475 ;
                RECT 5.150 1.245 5.175 1.430 ;
        END
    END CIN
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.035 0.255 4.205 0.585 ;
                RECT 4.515 2.135 4.685 2.465 ;
                RECT 4.035 0.255 4.205 0.595 ;
                RECT 4.515 2.125 4.685 2.465 ;
                RECT 4.035 0.425 4.205 0.595 ;
                RECT 4.515 2.125 4.685 2.295 ;
            LAYER met1 ;
                RECT 4.050 0.440 4.190 1.260 ;
                RECT 4.050 1.120 4.670 1.260 ;
                RECT 4.530 1.120 4.670 2.280 ;
                RECT 3.975 0.395 4.265 0.625 ;
                RECT 4.455 2.095 4.745 2.325 ;
        END
    END COUT
    PIN SUM
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.995 0.255 5.165 0.585 ;
                RECT 6.435 2.135 6.605 2.465 ;
                RECT 4.995 0.255 5.165 0.595 ;
                RECT 6.435 2.125 6.605 2.465 ;
                RECT 4.995 0.425 5.165 0.595 ;
                RECT 6.435 2.125 6.605 2.295 ;
            LAYER met1 ;
                RECT 5.010 0.440 5.870 0.580 ;
                RECT 5.730 0.440 5.870 0.920 ;
                RECT 5.730 0.780 6.590 0.920 ;
                RECT 6.450 0.780 6.590 2.280 ;
                RECT 4.935 0.395 5.225 0.625 ;
                RECT 6.375 2.095 6.665 2.325 ;
        END
    END SUM
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 7.360 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 7.360 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 7.550 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 7.360 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.195 0.255 0.365 0.585 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 1.635 0.255 1.805 0.585 ;
            RECT 3.075 0.255 3.245 0.585 ;
            RECT 5.475 0.255 5.645 0.585 ;
            RECT 0.195 2.135 0.365 2.465 ;
            RECT 0.675 2.135 0.845 2.465 ;
            RECT 1.635 2.135 1.805 2.465 ;
            RECT 2.115 2.135 2.285 2.465 ;
            RECT 2.595 2.135 2.765 2.465 ;
            RECT 6.915 2.135 7.085 2.465 ;
            RECT 0.435 1.195 0.605 1.525 ;
            RECT 1.875 1.195 2.045 1.525 ;
            RECT 2.355 1.195 2.525 1.525 ;
            RECT 3.795 1.195 3.965 1.525 ;
            RECT 4.275 1.195 4.445 1.525 ;
            RECT 4.755 1.195 4.925 1.525 ;
            RECT 6.195 1.195 6.365 1.525 ;
            RECT 0.000 -0.085 7.360 0.085 ;
            RECT 0.000 2.635 7.360 2.805 ;
            RECT 0.675 0.255 1.085 0.425 ;
            RECT 0.915 0.255 1.085 0.765 ;
            RECT 0.195 2.125 0.365 2.465 ;
            RECT 3.315 2.125 3.485 2.465 ;
            RECT 2.595 2.295 3.485 2.465 ;
            RECT 3.315 1.785 3.485 2.295 ;
            RECT 3.315 1.785 4.445 1.955 ;
            RECT 4.275 1.275 4.445 1.955 ;
            RECT 4.275 1.785 5.165 1.955 ;
            RECT 5.955 1.275 6.125 1.615 ;
            RECT 5.955 1.275 6.365 1.445 ;
            RECT 6.195 0.595 6.365 1.445 ;
            RECT 6.195 0.595 7.085 0.765 ;
            RECT 6.915 0.595 7.085 0.935 ;
            RECT 6.915 2.125 7.085 2.465 ;
            RECT 1.875 1.275 2.045 1.615 ;
            RECT 0.915 0.595 1.085 0.765 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 3.315 2.125 3.485 2.295 ;
            RECT 4.995 1.785 5.165 1.955 ;
            RECT 5.955 1.445 6.125 1.615 ;
            RECT 6.915 0.765 7.085 0.935 ;
            RECT 6.915 2.125 7.085 2.295 ;
            RECT 1.875 1.445 2.045 1.615 ;
            RECT 3.075 0.255 3.245 0.935 ;
            RECT 3.075 0.765 3.965 0.935 ;
            RECT 3.795 0.765 3.965 1.445 ;
            RECT 3.795 0.765 4.925 0.935 ;
            RECT 4.755 0.765 4.925 1.445 ;
            RECT 4.755 0.765 5.645 0.935 ;
            RECT 5.475 0.595 5.645 0.935 ;
            RECT 5.475 0.595 5.885 0.765 ;
            RECT 5.715 0.255 5.885 0.765 ;
            RECT 5.475 0.255 5.885 0.425 ;
            RECT 2.355 0.765 3.245 0.935 ;
            RECT 2.355 0.765 2.525 1.445 ;
            RECT 2.355 1.275 2.525 1.955 ;
            RECT 1.635 1.785 2.525 1.955 ;
            RECT 1.635 1.785 1.805 2.465 ;
            RECT 1.155 2.125 1.805 2.295 ;
            RECT 1.155 1.785 1.325 2.295 ;
            RECT 0.435 1.785 1.325 1.955 ;
            RECT 0.435 1.275 0.605 1.955 ;
            RECT 0.195 -0.085 0.365 0.425 ;
            RECT 0.195 -0.085 1.805 0.085 ;
            RECT 1.635 -0.085 1.805 0.425 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 0.795 0.505 0.965 0.675 ;
            RECT 6.075 1.360 6.245 1.530 ;
            RECT 5.595 0.680 5.765 0.850 ;
            RECT 0.845 0.255 0.915 0.585 ;
            RECT 5.475 0.585 5.645 0.595 ;
            RECT 5.645 0.255 5.715 0.585 ;
            RECT 5.595 0.585 5.645 0.680 ;
            RECT 6.125 1.275 6.195 1.525 ;
            RECT 0.795 0.425 0.965 0.505 ;
            RECT 5.645 0.585 5.715 0.595 ;
            RECT 5.645 0.585 5.715 0.680 ;
        LAYER met1 ;
            RECT 0.210 0.610 1.070 0.750 ;
            RECT 0.210 0.610 0.350 2.280 ;
            RECT 0.210 2.140 3.470 2.280 ;
            RECT 5.010 1.800 6.110 1.940 ;
            RECT 5.970 1.460 6.110 1.940 ;
            RECT 6.930 0.780 7.070 2.280 ;
            RECT 0.690 0.610 0.830 1.260 ;
            RECT 0.690 1.120 1.790 1.260 ;
            RECT 1.650 1.120 1.790 1.600 ;
            RECT 1.650 1.460 2.030 1.600 ;
            RECT 0.855 0.565 1.145 0.795 ;
            RECT 0.135 2.095 0.425 2.325 ;
            RECT 3.255 2.095 3.545 2.325 ;
            RECT 4.935 1.755 5.225 1.985 ;
            RECT 5.925 1.385 6.155 1.675 ;
            RECT 6.885 0.705 7.115 0.995 ;
            RECT 6.855 2.095 7.145 2.325 ;
            RECT 1.815 1.415 2.105 1.645 ;
            RECT 5.925 1.675 6.110 1.800 ;
            RECT 0.830 0.610 0.855 0.795 ;
            RECT 1.790 1.415 1.815 1.600 ;
        LAYER mcon ;
            RECT 3.555 0.425 3.725 0.595 ;
            RECT 2.835 1.105 3.005 1.275 ;
            RECT 2.835 1.785 3.005 1.955 ;
            RECT 3.795 2.125 3.965 2.295 ;
            RECT 0.915 1.445 1.085 1.615 ;
            RECT 0.915 0.595 1.085 0.765 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 3.315 2.125 3.485 2.295 ;
            RECT 4.995 1.785 5.165 1.955 ;
            RECT 5.955 1.445 6.125 1.615 ;
            RECT 6.915 0.765 7.085 0.935 ;
            RECT 6.915 2.125 7.085 2.295 ;
            RECT 1.875 1.445 2.045 1.615 ;
            RECT 4.035 0.425 4.205 0.595 ;
            RECT 4.515 2.125 4.685 2.295 ;
            RECT 4.515 0.425 4.685 0.595 ;
            RECT 5.235 1.275 5.405 1.445 ;
            RECT 2.355 0.425 2.525 0.595 ;
            RECT 1.395 0.765 1.565 0.935 ;
            RECT 3.315 1.445 3.485 1.615 ;
            RECT 4.995 0.425 5.165 0.595 ;
            RECT 6.435 2.125 6.605 2.295 ;
    END
END gatelabs__fa16_1
END LIBRARY

