VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__ha_1
    CLASS CORE  ;
    FOREIGN gatelabs__ha_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.060 BY 2.720 ;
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
                RECT 4.035 1.955 4.205 2.465 ;
                RECT 2.835 2.125 4.205 2.295 ;
                RECT 2.835 1.275 3.005 2.295 ;
                RECT 2.595 2.125 3.005 2.295 ;
                RECT 0.915 1.275 1.085 1.615 ;
                RECT 3.555 0.425 3.725 0.595 ;
                RECT 4.035 1.955 4.205 2.125 ;
                RECT 2.595 2.125 2.765 2.295 ;
                RECT 0.915 1.445 1.085 1.615 ;
            LAYER met1 ;
                RECT 3.570 0.440 3.710 0.920 ;
                RECT 3.570 0.780 4.190 0.920 ;
                RECT 4.050 0.780 4.190 1.260 ;
                RECT 4.050 1.120 4.430 1.260 ;
                RECT 4.290 1.120 4.430 2.110 ;
                RECT 4.050 1.970 4.430 2.110 ;
                RECT 2.610 1.970 2.750 2.280 ;
                RECT 0.690 1.970 2.750 2.110 ;
                RECT 0.690 1.460 0.830 2.110 ;
                RECT 0.690 1.460 1.070 1.600 ;
                RECT 3.495 0.395 3.785 0.625 ;
                RECT 3.975 1.925 4.265 2.155 ;
                RECT 2.535 2.095 2.825 2.325 ;
                RECT 0.855 1.415 1.145 1.645 ;
                RECT 4.265 1.925 4.290 2.110 ;
                RECT 0.830 1.460 0.855 1.645 ;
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
                RECT 2.115 0.255 2.765 0.425 ;
                RECT 2.115 0.255 2.285 0.595 ;
                RECT 1.395 1.275 1.565 1.615 ;
                RECT 3.315 1.275 3.485 1.955 ;
                RECT 2.115 0.425 2.285 0.595 ;
                RECT 1.395 1.445 1.565 1.615 ;
                RECT 3.315 1.785 3.485 1.955 ;
            LAYER met1 ;
                RECT 2.130 0.440 2.270 0.750 ;
                RECT 1.650 0.610 2.270 0.750 ;
                RECT 1.650 0.610 1.790 1.600 ;
                RECT 1.410 1.460 1.790 1.600 ;
                RECT 1.650 1.460 1.790 1.770 ;
                RECT 1.650 1.630 3.230 1.770 ;
                RECT 3.090 1.630 3.230 1.940 ;
                RECT 3.090 1.800 3.470 1.940 ;
                RECT 2.055 0.395 2.345 0.625 ;
                RECT 1.335 1.415 1.625 1.645 ;
                RECT 3.255 1.755 3.545 1.985 ;
                RECT 1.625 1.415 1.650 1.600 ;
                RECT 1.625 1.460 1.650 1.645 ;
                RECT 1.625 1.630 1.650 1.645 ;
                RECT 3.230 1.755 3.255 1.770 ;
                RECT 3.230 1.755 3.255 1.940 ;
        END
    END B
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.035 0.255 4.205 0.585 ;
                RECT 4.515 2.135 4.685 2.465 ;
                RECT 4.035 0.255 4.205 0.595 ;
                RECT 4.755 2.125 4.925 2.465 ;
                RECT 4.515 2.295 4.925 2.465 ;
                RECT 4.035 0.425 4.205 0.595 ;
                RECT 4.755 2.125 4.925 2.295 ;
                RECT 4.685 2.135 4.755 2.465 ;
                RECT 4.685 2.135 4.755 2.295 ;
            LAYER met1 ;
                RECT 4.050 0.440 4.910 0.580 ;
                RECT 4.770 0.440 4.910 2.280 ;
                RECT 3.975 0.395 4.265 0.625 ;
                RECT 4.695 2.095 4.985 2.325 ;
        END
    END COUT
    PIN SUM
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.675 0.255 0.845 0.585 ;
                RECT 0.195 2.135 0.365 2.465 ;
                RECT 1.875 1.195 2.045 1.525 ;
                RECT 4.275 1.195 4.445 1.525 ;
                RECT 0.675 0.255 1.085 0.425 ;
                RECT 0.915 0.255 1.085 0.935 ;
                RECT 0.915 0.765 2.045 0.935 ;
                RECT 1.875 0.765 2.045 1.445 ;
                RECT 0.435 0.765 1.085 0.935 ;
                RECT 0.195 2.125 0.365 2.465 ;
                RECT 1.875 0.765 4.445 0.935 ;
                RECT 4.275 0.765 4.445 1.445 ;
                RECT 0.435 0.765 0.605 0.935 ;
                RECT 0.195 2.125 0.365 2.295 ;
                RECT 0.845 0.255 0.915 0.585 ;
            LAYER met1 ;
                RECT 0.450 0.780 0.590 1.260 ;
                RECT 0.210 1.120 0.590 1.260 ;
                RECT 0.210 1.120 0.350 2.280 ;
                RECT 0.405 0.705 0.635 0.995 ;
                RECT 0.135 2.095 0.425 2.325 ;
                RECT 0.305 0.985 0.450 1.130 ;
                RECT 0.405 0.995 0.590 1.120 ;
        END
    END SUM
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 5.060 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 5.060 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 5.250 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 5.060 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.195 0.255 0.365 0.585 ;
            RECT 1.635 0.255 1.805 0.585 ;
            RECT 3.075 0.255 3.245 0.585 ;
            RECT 4.515 0.255 4.685 0.585 ;
            RECT 0.675 2.135 0.845 2.465 ;
            RECT 1.635 2.135 1.805 2.465 ;
            RECT 2.115 2.135 2.285 2.465 ;
            RECT 0.435 1.195 0.605 1.525 ;
            RECT 3.795 1.195 3.965 1.525 ;
            RECT 0.000 -0.085 5.060 0.085 ;
            RECT 0.000 2.635 5.060 2.805 ;
            RECT 3.075 0.255 3.245 0.595 ;
            RECT 3.795 1.275 3.965 1.615 ;
            RECT 2.355 1.105 2.525 1.955 ;
            RECT 1.635 1.785 2.525 1.955 ;
            RECT 1.635 1.785 1.805 2.465 ;
            RECT 1.155 1.955 1.805 2.125 ;
            RECT 1.155 1.785 1.325 2.125 ;
            RECT 0.435 1.785 1.325 1.955 ;
            RECT 0.435 1.275 0.605 1.955 ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 3.795 1.445 3.965 1.615 ;
            RECT 2.355 1.105 2.525 1.275 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 0.195 -0.085 0.365 0.425 ;
            RECT 0.195 -0.085 1.805 0.085 ;
            RECT 1.635 -0.085 1.805 0.425 ;
            RECT 1.635 -0.085 4.685 0.085 ;
            RECT 4.515 -0.085 4.685 0.425 ;
        LAYER met1 ;
            RECT 3.090 0.440 3.230 1.260 ;
            RECT 3.090 1.120 3.710 1.260 ;
            RECT 3.570 1.120 3.710 1.600 ;
            RECT 3.570 1.460 3.950 1.600 ;
            RECT 2.370 1.120 3.230 1.260 ;
            RECT 3.015 0.395 3.305 0.625 ;
            RECT 3.735 1.415 4.025 1.645 ;
            RECT 2.295 1.075 2.585 1.305 ;
            RECT 3.710 1.415 3.735 1.600 ;
        LAYER mcon ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 3.795 1.445 3.965 1.615 ;
            RECT 2.355 1.105 2.525 1.275 ;
            RECT 0.435 0.765 0.605 0.935 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 4.035 0.425 4.205 0.595 ;
            RECT 4.755 2.125 4.925 2.295 ;
            RECT 2.115 0.425 2.285 0.595 ;
            RECT 1.395 1.445 1.565 1.615 ;
            RECT 3.315 1.785 3.485 1.955 ;
            RECT 3.555 0.425 3.725 0.595 ;
            RECT 4.035 1.955 4.205 2.125 ;
            RECT 2.595 2.125 2.765 2.295 ;
            RECT 0.915 1.445 1.085 1.615 ;
    END
END gatelabs__ha_1
END LIBRARY

