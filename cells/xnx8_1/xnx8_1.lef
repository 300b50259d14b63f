VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__xnx8_1
    CLASS CORE  ;
    FOREIGN gatelabs__xnx8_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.680 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.675 0.255 0.845 0.585 ;
                RECT 0.675 2.135 0.845 2.465 ;
                RECT 1.395 1.195 1.565 1.525 ;
                RECT 2.835 1.195 3.005 1.525 ;
                RECT 0.675 0.255 0.845 0.595 ;
                RECT 0.195 0.425 0.845 0.595 ;
                RECT 0.195 0.425 0.365 2.295 ;
                RECT 0.195 2.125 0.605 2.295 ;
                RECT 0.435 2.125 0.605 2.465 ;
                RECT 0.435 2.295 0.845 2.465 ;
                RECT 0.675 0.425 0.845 0.935 ;
                RECT 0.675 0.765 1.565 0.935 ;
                RECT 1.395 0.765 1.565 1.445 ;
                RECT 1.395 1.275 1.565 1.615 ;
                RECT 2.835 1.275 3.005 1.615 ;
                RECT 1.395 1.445 1.565 1.615 ;
                RECT 2.835 1.445 3.005 1.615 ;
                RECT 0.605 2.135 0.675 2.295 ;
                RECT 0.605 2.135 0.675 2.465 ;
            LAYER met1 ;
                RECT 1.410 1.460 2.990 1.600 ;
                RECT 1.335 1.415 1.625 1.645 ;
                RECT 2.775 1.415 3.065 1.645 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.635 0.255 1.805 0.585 ;
                RECT 1.635 2.135 1.805 2.465 ;
                RECT 0.915 1.195 1.085 1.525 ;
                RECT 2.355 1.195 2.525 1.525 ;
                RECT 1.635 0.255 1.805 0.595 ;
                RECT 0.915 1.105 1.085 1.445 ;
                RECT 2.355 1.105 2.525 1.445 ;
                RECT 0.675 1.105 1.085 1.275 ;
                RECT 0.675 1.105 0.845 1.785 ;
                RECT 0.675 1.615 1.085 1.785 ;
                RECT 0.915 1.615 1.085 1.955 ;
                RECT 0.915 1.785 1.805 1.955 ;
                RECT 1.635 1.785 1.805 2.465 ;
                RECT 1.635 0.425 1.805 0.595 ;
                RECT 0.915 1.105 1.085 1.275 ;
                RECT 2.355 1.105 2.525 1.275 ;
                RECT 0.845 1.195 0.915 1.525 ;
                RECT 0.915 1.525 1.085 1.615 ;
                RECT 0.845 1.105 0.915 1.445 ;
                RECT 0.845 1.525 0.915 1.615 ;
            LAYER met1 ;
                RECT 1.650 0.440 1.790 0.920 ;
                RECT 1.410 0.780 1.790 0.920 ;
                RECT 1.410 0.780 1.550 1.090 ;
                RECT 0.930 0.950 1.550 1.090 ;
                RECT 0.930 0.950 1.070 1.260 ;
                RECT 1.650 0.780 2.750 0.920 ;
                RECT 2.610 0.780 2.750 1.260 ;
                RECT 2.370 1.120 2.750 1.260 ;
                RECT 1.575 0.395 1.865 0.625 ;
                RECT 0.885 1.045 1.115 1.335 ;
                RECT 2.295 1.075 2.585 1.305 ;
                RECT 2.585 1.075 2.610 1.260 ;
        END
    END B
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 3.680 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 3.680 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 3.870 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 3.680 2.960 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.115 0.255 2.285 0.585 ;
                RECT 1.155 2.135 1.325 2.465 ;
                RECT 2.115 0.255 2.285 0.595 ;
                RECT 1.155 2.125 1.325 2.465 ;
                RECT 2.115 0.425 2.285 0.595 ;
                RECT 1.155 2.125 1.325 2.295 ;
            LAYER met1 ;
                RECT 2.130 0.440 3.470 0.580 ;
                RECT 3.330 0.440 3.470 1.940 ;
                RECT 2.850 1.800 3.470 1.940 ;
                RECT 2.850 1.800 2.990 2.280 ;
                RECT 1.170 2.140 2.990 2.280 ;
                RECT 2.055 0.395 2.345 0.625 ;
                RECT 1.095 2.095 1.385 2.325 ;
        END
    END X
    PIN XN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.155 0.255 1.325 0.585 ;
                RECT 2.115 2.135 2.285 2.465 ;
                RECT 1.155 0.255 1.325 0.595 ;
                RECT 2.115 1.785 2.285 2.465 ;
                RECT 1.155 0.425 1.325 0.595 ;
                RECT 2.115 1.785 2.285 1.955 ;
            LAYER met1 ;
                RECT 0.930 0.440 1.310 0.580 ;
                RECT 0.930 0.440 1.070 0.750 ;
                RECT 0.450 0.610 1.070 0.750 ;
                RECT 0.450 0.610 0.590 1.430 ;
                RECT 0.210 1.290 0.590 1.430 ;
                RECT 0.210 1.290 0.350 1.940 ;
                RECT 0.210 1.800 2.270 1.940 ;
                RECT 1.095 0.395 1.385 0.625 ;
                RECT 2.055 1.755 2.345 1.985 ;
                RECT 1.070 0.440 1.095 0.625 ;
                RECT 1.070 0.610 1.095 0.625 ;
        END
    END XN
    OBS
        LAYER li1 ;
            RECT 2.595 0.255 2.765 0.585 ;
            RECT 3.075 0.255 3.245 0.585 ;
            RECT 2.595 2.135 2.765 2.465 ;
            RECT 3.075 2.135 3.245 2.465 ;
            RECT 1.875 1.195 2.045 1.525 ;
            RECT 0.000 -0.085 3.680 0.085 ;
            RECT 0.000 2.635 3.680 2.805 ;
            RECT 2.595 0.255 2.765 0.935 ;
            RECT 2.595 0.765 3.485 0.935 ;
            RECT 3.315 0.765 3.485 1.955 ;
            RECT 2.595 1.785 3.485 1.955 ;
            RECT 2.595 1.785 2.765 2.465 ;
            RECT 1.875 0.765 2.765 0.935 ;
            RECT 1.875 0.765 2.045 1.445 ;
            RECT 3.075 -0.085 3.245 0.425 ;
            RECT 3.075 2.295 3.245 2.805 ;
        LAYER mcon ;
            RECT 1.395 1.445 1.565 1.615 ;
            RECT 2.835 1.445 3.005 1.615 ;
            RECT 1.635 0.425 1.805 0.595 ;
            RECT 0.915 1.105 1.085 1.275 ;
            RECT 2.355 1.105 2.525 1.275 ;
            RECT 2.115 0.425 2.285 0.595 ;
            RECT 1.155 2.125 1.325 2.295 ;
            RECT 1.155 0.425 1.325 0.595 ;
            RECT 2.115 1.785 2.285 1.955 ;
    END
END gatelabs__xnx8_1
END LIBRARY

