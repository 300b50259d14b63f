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
                RECT 2.595 1.785 2.765 2.465 ;
                RECT 2.595 2.295 3.245 2.465 ;
                RECT 2.595 0.425 2.765 0.595 ;
                RECT 1.875 1.105 2.045 1.275 ;
            LAYER met1 ;
                RECT 2.610 0.440 2.750 1.090 ;
                RECT 1.890 0.950 2.750 1.090 ;
                RECT 1.890 0.950 2.030 1.260 ;
                RECT 2.535 0.395 2.825 0.625 ;
                RECT 1.845 1.045 2.075 1.335 ;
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
                RECT 1.395 0.255 1.805 0.425 ;
                RECT 1.395 0.255 1.565 1.445 ;
                RECT 1.395 1.275 1.565 1.615 ;
                RECT 1.395 1.445 1.565 1.615 ;
                RECT 2.355 1.275 2.525 1.445 ;
                RECT 1.565 0.255 1.635 0.585 ;
            LAYER met1 ;
                RECT 1.410 1.460 1.550 1.770 ;
                RECT 1.410 1.630 2.750 1.770 ;
                RECT 2.610 1.290 2.750 1.770 ;
                RECT 2.370 1.290 2.750 1.430 ;
                RECT 1.365 1.385 1.595 1.675 ;
                RECT 2.295 1.245 2.585 1.475 ;
                RECT 2.585 1.290 2.610 1.475 ;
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
                RECT 4.275 1.105 4.445 1.445 ;
                RECT 4.755 2.125 4.925 2.465 ;
                RECT 4.755 2.295 5.165 2.465 ;
                RECT 4.035 2.295 4.925 2.465 ;
                RECT 4.995 0.595 5.165 0.935 ;
                RECT 4.995 0.595 5.405 0.765 ;
                RECT 5.235 0.425 5.405 0.765 ;
                RECT 5.235 0.425 6.125 0.595 ;
                RECT 5.955 0.425 6.125 1.445 ;
                RECT 5.715 1.275 6.125 1.445 ;
                RECT 3.555 0.425 3.725 0.595 ;
                RECT 4.275 1.105 4.445 1.275 ;
                RECT 4.755 2.125 4.925 2.295 ;
                RECT 4.995 0.765 5.165 0.935 ;
                RECT 4.925 2.135 4.995 2.465 ;
                RECT 4.925 2.135 4.995 2.295 ;
                RECT 5.885 1.195 5.955 1.445 ;
            LAYER met1 ;
                RECT 3.570 0.440 3.710 0.920 ;
                RECT 3.570 0.780 4.190 0.920 ;
                RECT 4.050 0.780 4.190 1.260 ;
                RECT 4.050 1.120 4.430 1.260 ;
                RECT 4.290 1.120 4.430 1.770 ;
                RECT 4.290 1.630 4.910 1.770 ;
                RECT 4.770 1.630 4.910 2.280 ;
                RECT 4.050 0.780 5.150 0.920 ;
                RECT 3.495 0.395 3.785 0.625 ;
                RECT 4.215 1.075 4.505 1.305 ;
                RECT 4.695 2.095 4.985 2.325 ;
                RECT 4.935 0.735 5.225 0.965 ;
                RECT 4.190 1.075 4.215 1.260 ;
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
                RECT 3.090 0.440 3.230 1.430 ;
                RECT 3.090 1.290 3.710 1.430 ;
                RECT 3.570 1.290 3.710 1.600 ;
                RECT 3.570 1.460 3.950 1.600 ;
                RECT 3.810 1.460 3.950 2.280 ;
                RECT 3.570 2.140 3.950 2.280 ;
                RECT 3.015 0.395 3.305 0.625 ;
                RECT 3.495 2.095 3.785 2.325 ;
                RECT 3.785 2.095 3.810 2.280 ;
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
                RECT 4.050 0.440 5.630 0.580 ;
                RECT 5.490 0.440 5.630 2.280 ;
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
            RECT 0.195 0.255 0.365 0.935 ;
            RECT 0.195 0.765 1.085 0.935 ;
            RECT 0.915 0.765 1.085 1.445 ;
            RECT 0.915 1.275 1.085 1.615 ;
            RECT 0.195 2.125 0.365 2.465 ;
            RECT 3.075 1.785 3.485 1.955 ;
            RECT 3.315 1.275 3.485 1.955 ;
            RECT 3.315 1.785 6.125 1.955 ;
            RECT 5.955 1.785 6.125 2.465 ;
            RECT 4.755 1.275 4.925 1.955 ;
            RECT 4.755 1.275 5.405 1.445 ;
            RECT 0.915 1.445 1.085 1.615 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 3.075 1.785 3.245 1.955 ;
            RECT 2.115 0.255 2.285 0.595 ;
            RECT 0.435 1.105 0.605 1.445 ;
            RECT 0.195 1.105 0.605 1.275 ;
            RECT 0.195 1.105 0.365 1.955 ;
            RECT 0.195 1.785 1.325 1.955 ;
            RECT 1.155 1.785 1.325 2.465 ;
            RECT 2.115 0.425 2.285 0.935 ;
            RECT 2.115 0.765 3.005 0.935 ;
            RECT 2.835 0.765 3.005 1.445 ;
            RECT 2.835 0.765 3.965 0.935 ;
            RECT 3.795 0.765 3.965 1.445 ;
            RECT 3.795 0.765 4.685 0.935 ;
            RECT 4.515 0.255 4.685 0.935 ;
            RECT 2.115 0.425 2.285 0.595 ;
            RECT 0.435 1.105 0.605 1.275 ;
            RECT 0.675 -0.085 0.845 0.425 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 0.365 1.195 0.435 1.525 ;
            RECT 0.365 1.105 0.435 1.445 ;
        LAYER met1 ;
            RECT 0.210 1.460 1.070 1.600 ;
            RECT 0.210 1.460 0.350 2.280 ;
            RECT 0.210 1.970 3.230 2.110 ;
            RECT 3.090 1.800 3.230 2.110 ;
            RECT 0.855 1.415 1.145 1.645 ;
            RECT 0.135 2.095 0.425 2.325 ;
            RECT 3.045 1.725 3.275 2.015 ;
            RECT 0.930 0.440 2.270 0.580 ;
            RECT 0.930 0.440 1.070 1.260 ;
            RECT 0.450 1.120 1.070 1.260 ;
            RECT 2.055 0.395 2.345 0.625 ;
            RECT 0.375 1.075 0.665 1.305 ;
        LAYER mcon ;
            RECT 0.915 1.445 1.085 1.615 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 3.075 1.785 3.245 1.955 ;
            RECT 4.035 0.425 4.205 0.595 ;
            RECT 5.475 2.125 5.645 2.295 ;
            RECT 3.555 0.425 3.725 0.595 ;
            RECT 4.275 1.105 4.445 1.275 ;
            RECT 4.755 2.125 4.925 2.295 ;
            RECT 4.995 0.765 5.165 0.935 ;
            RECT 2.595 0.425 2.765 0.595 ;
            RECT 1.875 1.105 2.045 1.275 ;
            RECT 1.395 1.445 1.565 1.615 ;
            RECT 2.355 1.275 2.525 1.445 ;
            RECT 2.115 0.425 2.285 0.595 ;
            RECT 0.435 1.105 0.605 1.275 ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 3.555 2.125 3.725 2.295 ;
    END
END gatelabs__fa16_1
END LIBRARY

