VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__ha_1
    CLASS CORE  ;
    FOREIGN gatelabs__ha_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.600 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.635 0.255 1.805 0.585 ;
                RECT 0.675 2.135 0.845 2.465 ;
                RECT 1.635 2.135 1.805 2.465 ;
                RECT 2.355 1.195 2.525 1.525 ;
                RECT 3.795 1.195 3.965 1.525 ;
                RECT 1.635 0.255 1.805 0.935 ;
                RECT 1.635 0.765 2.525 0.935 ;
                RECT 2.355 0.765 2.525 1.445 ;
                RECT 0.675 2.125 0.845 2.465 ;
                RECT 0.675 2.295 1.805 2.465 ;
                RECT 2.355 1.275 2.525 1.615 ;
                RECT 3.795 1.275 3.965 1.615 ;
                RECT 1.635 0.425 1.805 0.595 ;
                RECT 0.675 2.125 0.845 2.295 ;
                RECT 2.355 1.445 2.525 1.615 ;
                RECT 3.795 1.445 3.965 1.615 ;
            LAYER met1 ;
                RECT 0.930 0.440 1.790 0.580 ;
                RECT 0.930 0.440 1.070 1.770 ;
                RECT 0.690 1.630 1.070 1.770 ;
                RECT 0.690 1.630 0.830 2.280 ;
                RECT 2.370 1.460 3.950 1.600 ;
                RECT 1.575 0.395 1.865 0.625 ;
                RECT 0.615 2.095 0.905 2.325 ;
                RECT 2.295 1.415 2.585 1.645 ;
                RECT 3.735 1.415 4.025 1.645 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.595 0.255 2.765 0.585 ;
                RECT 2.595 2.135 2.765 2.465 ;
                RECT 1.875 1.195 2.045 1.525 ;
                RECT 3.315 1.195 3.485 1.525 ;
                RECT 2.595 0.255 2.765 0.595 ;
                RECT 3.315 1.105 3.485 1.445 ;
                RECT 1.875 1.105 2.045 1.445 ;
                RECT 1.875 1.275 2.045 1.955 ;
                RECT 1.875 1.785 2.765 1.955 ;
                RECT 2.595 1.785 2.765 2.465 ;
                RECT 2.595 0.425 2.765 0.595 ;
                RECT 3.315 1.105 3.485 1.275 ;
                RECT 1.875 1.105 2.045 1.275 ;
            LAYER met1 ;
                RECT 2.610 0.440 2.750 0.920 ;
                RECT 2.610 0.780 3.230 0.920 ;
                RECT 3.090 0.780 3.230 1.260 ;
                RECT 3.090 1.120 3.470 1.260 ;
                RECT 1.890 1.120 3.230 1.260 ;
                RECT 2.535 0.395 2.825 0.625 ;
                RECT 3.255 1.075 3.545 1.305 ;
                RECT 1.815 1.075 2.105 1.305 ;
                RECT 3.230 1.075 3.255 1.260 ;
        END
    END B
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.155 0.255 1.325 0.585 ;
                RECT 0.195 2.135 0.365 2.465 ;
                RECT 1.155 0.255 1.325 0.935 ;
                RECT 0.195 0.765 1.325 0.935 ;
                RECT 0.195 1.785 0.365 2.465 ;
                RECT 0.195 0.765 0.365 0.935 ;
                RECT 0.195 1.785 0.365 1.955 ;
            LAYER met1 ;
                RECT 0.210 0.780 0.350 1.940 ;
                RECT 0.165 0.705 0.395 0.995 ;
                RECT 0.165 1.725 0.395 2.015 ;
        END
    END COUT
    PIN SUM
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.075 0.255 3.245 0.585 ;
                RECT 2.115 2.135 2.285 2.465 ;
                RECT 0.435 1.195 0.605 1.525 ;
                RECT 0.915 1.195 1.085 1.525 ;
                RECT 3.075 0.255 3.245 0.595 ;
                RECT 2.115 2.125 2.285 2.465 ;
                RECT 1.155 1.785 1.325 2.125 ;
                RECT 0.915 1.785 1.325 1.955 ;
                RECT 0.915 1.275 1.085 1.955 ;
                RECT 0.435 1.275 1.085 1.445 ;
                RECT 3.075 0.425 3.245 0.595 ;
                RECT 2.115 2.125 2.285 2.295 ;
                RECT 1.155 1.955 1.325 2.125 ;
            LAYER met1 ;
                RECT 3.090 0.440 4.430 0.580 ;
                RECT 4.290 0.440 4.430 2.280 ;
                RECT 2.130 2.140 4.430 2.280 ;
                RECT 1.410 2.140 2.270 2.280 ;
                RECT 1.410 1.970 1.550 2.280 ;
                RECT 1.170 1.970 1.550 2.110 ;
                RECT 3.015 0.395 3.305 0.625 ;
                RECT 2.055 2.095 2.345 2.325 ;
                RECT 1.095 1.925 1.385 2.155 ;
                RECT 1.385 2.140 1.410 2.155 ;
                RECT 1.385 1.970 1.410 2.155 ;
        END
    END SUM
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 4.600 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 4.600 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 4.790 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 4.600 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 2.115 0.255 2.285 0.585 ;
            RECT 3.555 0.255 3.725 0.585 ;
            RECT 4.035 0.255 4.205 0.585 ;
            RECT 3.075 2.135 3.245 2.465 ;
            RECT 3.555 2.135 3.725 2.465 ;
            RECT 4.035 2.135 4.205 2.465 ;
            RECT 1.395 1.195 1.565 1.525 ;
            RECT 2.835 1.195 3.005 1.525 ;
            RECT 0.000 -0.085 4.600 0.085 ;
            RECT 0.000 2.635 4.600 2.805 ;
            RECT 4.035 2.295 4.205 2.805 ;
            RECT 0.675 -0.085 0.845 0.425 ;
            RECT 0.675 -0.085 4.205 0.085 ;
            RECT 4.035 -0.085 4.205 0.425 ;
            RECT 3.555 0.255 3.725 0.935 ;
            RECT 3.555 0.765 4.445 0.935 ;
            RECT 4.275 0.765 4.445 1.955 ;
            RECT 3.555 1.785 4.445 1.955 ;
            RECT 3.555 1.785 3.725 2.465 ;
            RECT 2.835 0.765 3.725 0.935 ;
            RECT 2.835 0.765 3.005 1.445 ;
            RECT 2.115 0.255 2.285 0.595 ;
            RECT 1.395 1.105 1.565 1.445 ;
            RECT 3.075 1.785 3.245 2.465 ;
            RECT 2.115 0.425 2.285 0.595 ;
            RECT 1.395 1.105 1.565 1.275 ;
            RECT 3.075 1.785 3.245 1.955 ;
        LAYER met1 ;
            RECT 2.130 0.440 2.270 0.920 ;
            RECT 1.410 0.780 2.270 0.920 ;
            RECT 1.410 0.780 1.550 1.260 ;
            RECT 1.410 1.120 1.550 1.600 ;
            RECT 1.410 1.460 2.030 1.600 ;
            RECT 1.890 1.460 2.030 1.940 ;
            RECT 1.890 1.800 3.230 1.940 ;
            RECT 2.055 0.395 2.345 0.625 ;
            RECT 1.365 1.045 1.595 1.335 ;
            RECT 3.015 1.755 3.305 1.985 ;
            RECT 1.410 0.920 1.595 1.045 ;
            RECT 1.410 1.335 1.595 1.460 ;
        LAYER mcon ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 2.115 2.125 2.285 2.295 ;
            RECT 1.155 1.955 1.325 2.125 ;
            RECT 1.635 0.425 1.805 0.595 ;
            RECT 0.675 2.125 0.845 2.295 ;
            RECT 2.355 1.445 2.525 1.615 ;
            RECT 3.795 1.445 3.965 1.615 ;
            RECT 0.195 0.765 0.365 0.935 ;
            RECT 0.195 1.785 0.365 1.955 ;
            RECT 2.115 0.425 2.285 0.595 ;
            RECT 1.395 1.105 1.565 1.275 ;
            RECT 3.075 1.785 3.245 1.955 ;
            RECT 2.595 0.425 2.765 0.595 ;
            RECT 3.315 1.105 3.485 1.275 ;
            RECT 1.875 1.105 2.045 1.275 ;
    END
END gatelabs__ha_1
END LIBRARY

