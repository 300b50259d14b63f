VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__mux2i_1
    CLASS CORE  ;
    FOREIGN gatelabs__mux2i_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.680 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.075 0.255 3.245 0.585 ;
                RECT 2.115 2.135 2.285 2.465 ;
                RECT 3.075 0.255 3.485 0.425 ;
                RECT 3.315 0.255 3.485 0.595 ;
                RECT 1.635 2.125 1.805 2.465 ;
                RECT 1.635 2.295 2.285 2.465 ;
                RECT 3.315 0.425 3.485 0.595 ;
                RECT 1.635 2.125 1.805 2.295 ;
                RECT 3.245 0.255 3.315 0.585 ;
                RECT 3.245 0.425 3.315 0.585 ;
            LAYER met1 ;
                RECT 3.330 0.440 3.470 1.940 ;
                RECT 1.890 1.800 3.470 1.940 ;
                RECT 1.890 1.800 2.030 2.110 ;
                RECT 1.650 1.970 2.030 2.110 ;
                RECT 1.650 1.970 1.790 2.280 ;
                RECT 3.255 0.395 3.545 0.625 ;
                RECT 1.575 2.095 1.865 2.325 ;
                RECT 1.770 1.885 1.910 2.025 ;
        END
    END A0
    PIN A1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.115 0.255 2.285 0.585 ;
                RECT 3.075 2.135 3.245 2.465 ;
                RECT 2.115 0.255 2.285 0.595 ;
                RECT 2.115 0.425 2.285 0.935 ;
                RECT 2.115 0.765 3.485 0.935 ;
                RECT 3.315 0.765 3.485 2.465 ;
                RECT 3.075 2.295 3.485 2.465 ;
                RECT 3.245 2.135 3.315 2.465 ;
        END
    END A1
    PIN S
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.915 1.195 1.085 1.525 ;
                RECT 2.355 1.195 2.525 1.525 ;
                RECT 0.915 1.275 1.325 1.445 ;
                RECT 1.155 1.105 1.325 1.445 ;
                RECT 1.155 1.105 1.565 1.275 ;
                RECT 2.355 1.105 2.525 1.445 ;
                RECT 1.395 1.105 1.565 1.275 ;
                RECT 2.355 1.105 2.525 1.275 ;
                RECT 1.275 1.190 1.445 1.360 ;
                RECT 1.085 1.195 1.155 1.445 ;
                RECT 1.085 1.195 1.155 1.275 ;
            LAYER met1 ;
                RECT 1.410 1.120 2.510 1.260 ;
                RECT 1.335 1.075 1.625 1.305 ;
                RECT 2.295 1.075 2.585 1.305 ;
        END
    END S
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
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.195 0.255 0.365 0.585 ;
                RECT 0.195 2.135 0.365 2.465 ;
                RECT 0.195 0.255 0.365 0.595 ;
                RECT 0.195 2.125 0.365 2.465 ;
                RECT 0.195 0.425 0.365 0.595 ;
                RECT 0.195 2.125 0.365 2.295 ;
            LAYER met1 ;
                RECT 0.210 0.440 0.350 2.280 ;
                RECT 0.135 0.395 0.425 0.625 ;
                RECT 0.135 2.095 0.425 2.325 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 1.155 0.255 1.325 0.585 ;
            RECT 2.595 0.255 2.765 0.585 ;
            RECT 0.675 2.135 0.845 2.465 ;
            RECT 1.155 2.135 1.325 2.465 ;
            RECT 2.595 2.135 2.765 2.465 ;
            RECT 0.435 1.195 0.605 1.525 ;
            RECT 2.835 1.195 3.005 1.525 ;
            RECT 0.000 -0.085 3.680 0.085 ;
            RECT 0.000 2.635 3.680 2.805 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 -0.085 0.845 0.425 ;
            RECT 2.595 0.255 2.765 0.595 ;
            RECT 1.635 0.595 1.805 0.935 ;
            RECT 0.435 0.765 1.805 0.935 ;
            RECT 0.435 0.765 0.605 1.105 ;
            RECT 0.195 0.935 0.605 1.105 ;
            RECT 0.195 0.935 0.365 1.445 ;
            RECT 0.195 1.275 0.605 1.445 ;
            RECT 0.435 1.275 0.605 1.955 ;
            RECT 0.435 1.785 2.765 1.955 ;
            RECT 2.595 1.785 2.765 2.465 ;
            RECT 2.595 0.425 2.765 0.595 ;
            RECT 1.635 0.595 1.805 0.765 ;
            RECT 1.155 0.255 1.325 0.595 ;
            RECT 1.155 2.125 1.325 2.465 ;
            RECT 2.835 1.275 3.005 1.615 ;
            RECT 1.155 0.425 1.325 0.595 ;
            RECT 1.155 2.125 1.325 2.295 ;
            RECT 2.835 1.445 3.005 1.615 ;
            RECT 0.315 0.850 0.485 1.020 ;
            RECT 0.435 1.105 0.605 1.195 ;
            RECT 0.365 1.195 0.435 1.445 ;
            RECT 0.365 1.105 0.435 1.195 ;
        LAYER met1 ;
            RECT 2.610 0.440 2.750 0.920 ;
            RECT 1.650 0.780 2.750 0.920 ;
            RECT 1.650 0.610 1.790 0.920 ;
            RECT 2.535 0.395 2.825 0.625 ;
            RECT 1.605 0.535 1.835 0.825 ;
            RECT 0.930 0.440 1.310 0.580 ;
            RECT 0.930 0.440 1.070 1.770 ;
            RECT 0.690 1.630 1.070 1.770 ;
            RECT 0.690 1.630 0.830 2.280 ;
            RECT 0.690 2.140 1.310 2.280 ;
            RECT 0.930 1.460 2.990 1.600 ;
            RECT 1.095 0.395 1.385 0.625 ;
            RECT 1.095 2.095 1.385 2.325 ;
            RECT 2.775 1.415 3.065 1.645 ;
            RECT 0.810 1.545 0.950 1.685 ;
            RECT 1.070 0.440 1.095 0.625 ;
        LAYER mcon ;
            RECT 0.195 0.425 0.365 0.595 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 1.395 1.105 1.565 1.275 ;
            RECT 2.355 1.105 2.525 1.275 ;
            RECT 3.315 0.425 3.485 0.595 ;
            RECT 1.635 2.125 1.805 2.295 ;
            RECT 2.595 0.425 2.765 0.595 ;
            RECT 1.635 0.595 1.805 0.765 ;
            RECT 1.155 0.425 1.325 0.595 ;
            RECT 1.155 2.125 1.325 2.295 ;
            RECT 2.835 1.445 3.005 1.615 ;
    END
END gatelabs__mux2i_1
END LIBRARY

