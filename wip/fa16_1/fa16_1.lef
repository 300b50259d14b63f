VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__fa16_1
    CLASS CORE  ;
    FOREIGN gatelabs__fa16_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 6.440 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.595 0.255 2.765 0.585 ;
                RECT 3.075 2.135 3.245 2.465 ;
                RECT 1.875 1.195 2.045 1.525 ;
                RECT 2.595 0.255 2.765 0.595 ;
                RECT 1.875 1.105 2.045 1.445 ;
                RECT 1.875 1.275 2.045 1.955 ;
                RECT 1.875 1.785 2.765 1.955 ;
                RECT 2.595 1.785 2.765 2.125 ;
                RECT 2.595 1.955 3.005 2.125 ;
                RECT 2.835 1.955 3.005 2.295 ;
                RECT 2.835 2.125 3.245 2.295 ;
                RECT 3.075 2.125 3.245 2.465 ;
                RECT 2.595 0.425 2.765 0.595 ;
                RECT 1.875 1.105 2.045 1.275 ;
            LAYER met1 ;
                RECT 2.610 0.440 2.750 1.260 ;
                RECT 1.890 1.120 2.750 1.260 ;
                RECT 2.535 0.395 2.825 0.625 ;
                RECT 1.815 1.075 2.105 1.305 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.635 0.255 1.805 0.585 ;
                RECT 1.395 1.195 1.565 1.525 ;
                RECT 2.355 1.195 2.525 1.525 ;
                RECT 1.635 0.255 1.805 0.595 ;
                RECT 1.395 0.255 1.805 0.425 ;
                RECT 1.395 0.255 1.565 1.445 ;
                RECT 2.355 1.275 2.525 1.615 ;
                RECT 1.395 1.275 1.565 1.445 ;
                RECT 2.355 1.445 2.525 1.615 ;
                RECT 1.565 0.255 1.635 0.585 ;
                RECT 1.565 0.255 1.635 0.595 ;
            LAYER met1 ;
                RECT 1.410 1.290 1.550 1.600 ;
                RECT 1.410 1.460 2.510 1.600 ;
                RECT 1.365 1.215 1.595 1.505 ;
                RECT 2.295 1.415 2.585 1.645 ;
        END
    END B
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.555 0.255 3.725 0.585 ;
                RECT 4.035 2.135 4.205 2.465 ;
                RECT 4.995 2.135 5.165 2.465 ;
                RECT 4.275 1.195 4.445 1.525 ;
                RECT 5.715 1.195 5.885 1.525 ;
                RECT 3.555 0.255 3.725 0.595 ;
                RECT 4.515 1.105 4.685 1.445 ;
                RECT 4.275 1.275 4.685 1.445 ;
                RECT 4.275 2.125 4.685 2.295 ;
                RECT 4.275 2.125 4.445 2.465 ;
                RECT 4.035 2.295 4.445 2.465 ;
                RECT 4.515 2.125 5.165 2.295 ;
                RECT 4.995 2.125 5.165 2.465 ;
                RECT 5.235 0.595 5.405 0.935 ;
                RECT 5.235 0.595 6.125 0.765 ;
                RECT 5.955 0.595 6.125 1.445 ;
                RECT 5.715 1.275 6.125 1.445 ;
                RECT 3.555 0.425 3.725 0.595 ;
                RECT 4.515 1.105 4.685 1.275 ;
                RECT 4.515 2.125 4.685 2.295 ;
                RECT 5.235 0.765 5.405 0.935 ;
                RECT 4.205 2.135 4.275 2.295 ;
                RECT 4.205 2.135 4.275 2.465 ;
                RECT 4.445 1.195 4.515 1.445 ;
                RECT 4.445 1.195 4.515 1.275 ;
                RECT 5.885 1.195 5.955 1.445 ;
            LAYER met1 ;
                RECT 3.570 0.440 3.710 0.920 ;
                RECT 3.570 0.780 4.670 0.920 ;
                RECT 4.530 0.780 4.670 1.260 ;
                RECT 4.530 1.120 4.670 2.280 ;
                RECT 4.530 0.780 5.390 0.920 ;
                RECT 3.495 0.395 3.785 0.625 ;
                RECT 4.485 1.045 4.715 1.335 ;
                RECT 4.455 2.095 4.745 2.325 ;
                RECT 5.175 0.735 5.465 0.965 ;
                RECT 4.485 0.920 4.670 1.045 ;
                RECT 4.530 0.920 4.715 1.045 ;
        END
    END CIN
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.075 0.255 3.245 0.585 ;
                RECT 3.555 2.135 3.725 2.465 ;
                RECT 3.075 0.255 3.245 0.595 ;
                RECT 3.555 2.125 3.725 2.465 ;
                RECT 3.075 0.425 3.245 0.595 ;
                RECT 3.555 2.125 3.725 2.295 ;
            LAYER met1 ;
                RECT 3.090 0.440 3.230 1.260 ;
                RECT 3.090 1.120 3.950 1.260 ;
                RECT 3.810 1.120 3.950 1.770 ;
                RECT 3.810 1.630 4.190 1.770 ;
                RECT 4.050 1.630 4.190 2.280 ;
                RECT 3.570 2.140 4.190 2.280 ;
                RECT 3.015 0.395 3.305 0.625 ;
                RECT 3.495 2.095 3.785 2.325 ;
        END
    END COUT
    PIN SUM
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.035 0.255 4.205 0.585 ;
                RECT 5.475 2.135 5.645 2.465 ;
                RECT 4.035 0.255 4.205 0.595 ;
                RECT 5.475 2.125 5.645 2.465 ;
                RECT 4.035 0.425 4.205 0.595 ;
                RECT 5.475 2.125 5.645 2.295 ;
            LAYER met1 ;
                RECT 4.050 0.440 5.870 0.580 ;
                RECT 5.730 0.440 5.870 1.430 ;
                RECT 5.490 1.290 5.870 1.430 ;
                RECT 5.490 1.290 5.630 2.280 ;
                RECT 3.975 0.395 4.265 0.625 ;
                RECT 5.415 2.095 5.705 2.325 ;
        END
    END SUM
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 6.440 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 6.440 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 6.630 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 6.440 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.195 0.255 0.365 0.585 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 2.115 0.255 2.285 0.585 ;
            RECT 4.515 0.255 4.685 0.585 ;
            RECT 0.195 2.135 0.365 2.465 ;
            RECT 0.675 2.135 0.845 2.465 ;
            RECT 1.155 2.135 1.325 2.465 ;
            RECT 2.115 2.135 2.285 2.465 ;
            RECT 5.955 2.135 6.125 2.465 ;
            RECT 0.435 1.195 0.605 1.525 ;
            RECT 0.915 1.195 1.085 1.525 ;
            RECT 2.835 1.195 3.005 1.525 ;
            RECT 3.315 1.195 3.485 1.525 ;
            RECT 3.795 1.195 3.965 1.525 ;
            RECT 5.235 1.195 5.405 1.525 ;
            RECT 0.000 -0.085 6.440 0.085 ;
            RECT 0.000 2.635 6.440 2.805 ;
            RECT 2.115 0.255 2.285 0.935 ;
            RECT 2.115 0.765 3.005 0.935 ;
            RECT 2.835 0.765 3.005 1.445 ;
            RECT 2.835 0.765 3.965 0.935 ;
            RECT 3.795 0.765 3.965 1.445 ;
            RECT 3.795 0.765 4.685 0.935 ;
            RECT 4.515 0.595 4.685 0.935 ;
            RECT 4.515 0.595 4.925 0.765 ;
            RECT 4.755 0.255 4.925 0.765 ;
            RECT 4.515 0.255 4.925 0.425 ;
            RECT 0.435 1.275 0.605 1.955 ;
            RECT 0.435 1.785 1.565 1.955 ;
            RECT 1.395 1.785 1.565 2.465 ;
            RECT 1.155 2.295 1.565 2.465 ;
            RECT 2.115 0.595 2.285 0.765 ;
            RECT 0.435 1.275 0.605 1.445 ;
            RECT 0.195 0.255 0.365 0.935 ;
            RECT 0.195 0.765 1.085 0.935 ;
            RECT 0.915 0.765 1.085 1.445 ;
            RECT 0.195 2.125 0.365 2.465 ;
            RECT 3.315 1.275 3.485 1.615 ;
            RECT 3.315 1.445 3.485 1.955 ;
            RECT 3.315 1.785 4.925 1.955 ;
            RECT 4.755 1.615 4.925 1.955 ;
            RECT 4.755 1.615 5.165 1.785 ;
            RECT 4.995 1.275 5.165 1.785 ;
            RECT 4.995 1.275 5.405 1.445 ;
            RECT 4.995 1.445 5.405 1.615 ;
            RECT 5.235 1.445 5.405 1.955 ;
            RECT 5.235 1.785 6.125 1.955 ;
            RECT 5.955 1.785 6.125 2.465 ;
            RECT 0.915 1.275 1.085 1.445 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 3.315 1.445 3.485 1.615 ;
            RECT 0.675 -0.085 0.845 0.425 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 4.515 0.585 4.685 0.595 ;
            RECT 4.685 0.255 4.755 0.585 ;
            RECT 1.325 2.135 1.395 2.465 ;
            RECT 5.165 1.275 5.235 1.525 ;
            RECT 5.165 1.615 5.235 1.785 ;
            RECT 5.165 1.445 5.235 1.785 ;
            RECT 4.685 0.585 4.755 0.595 ;
        LAYER met1 ;
            RECT 2.130 0.610 2.270 0.920 ;
            RECT 1.170 0.780 2.270 0.920 ;
            RECT 1.170 0.610 1.310 0.920 ;
            RECT 0.450 0.610 1.310 0.750 ;
            RECT 0.450 0.610 0.590 1.090 ;
            RECT 0.210 0.950 0.590 1.090 ;
            RECT 0.210 0.950 0.350 1.430 ;
            RECT 0.210 1.290 0.590 1.430 ;
            RECT 2.085 0.535 2.315 0.825 ;
            RECT 0.375 1.245 0.665 1.475 ;
            RECT 0.930 1.290 1.070 1.940 ;
            RECT 0.210 1.800 1.070 1.940 ;
            RECT 0.210 1.800 0.350 2.280 ;
            RECT 0.930 1.800 3.230 1.940 ;
            RECT 3.090 1.460 3.230 1.940 ;
            RECT 3.090 1.460 3.470 1.600 ;
            RECT 0.885 1.215 1.115 1.505 ;
            RECT 0.135 2.095 0.425 2.325 ;
            RECT 3.255 1.415 3.545 1.645 ;
            RECT 0.350 1.245 0.375 1.430 ;
            RECT 3.230 1.460 3.255 1.645 ;
        LAYER mcon ;
            RECT 4.035 0.425 4.205 0.595 ;
            RECT 5.475 2.125 5.645 2.295 ;
            RECT 1.395 1.275 1.565 1.445 ;
            RECT 2.355 1.445 2.525 1.615 ;
            RECT 3.555 0.425 3.725 0.595 ;
            RECT 4.515 1.105 4.685 1.275 ;
            RECT 4.515 2.125 4.685 2.295 ;
            RECT 5.235 0.765 5.405 0.935 ;
            RECT 2.115 0.595 2.285 0.765 ;
            RECT 0.435 1.275 0.605 1.445 ;
            RECT 0.915 1.275 1.085 1.445 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 3.315 1.445 3.485 1.615 ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 3.555 2.125 3.725 2.295 ;
            RECT 2.595 0.425 2.765 0.595 ;
            RECT 1.875 1.105 2.045 1.275 ;
    END
END gatelabs__fa16_1
END LIBRARY

