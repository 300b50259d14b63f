VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__xnx2_1
    CLASS CORE  ;
    FOREIGN gatelabs__xnx2_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 6.440 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.435 1.195 0.605 1.525 ;
                RECT 2.355 1.195 2.525 1.525 ;
                RECT 2.835 1.195 3.005 1.525 ;
                RECT 2.355 1.275 3.005 1.445 ;
                RECT 0.435 1.275 0.605 1.445 ;
                RECT 2.355 1.275 2.525 1.445 ;
            LAYER met1 ;
                RECT 0.450 1.290 2.510 1.430 ;
                RECT 0.375 1.245 0.665 1.475 ;
                RECT 2.295 1.245 2.585 1.475 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.875 1.195 2.045 1.525 ;
                RECT 3.795 1.195 3.965 1.525 ;
                RECT 4.755 1.195 4.925 1.525 ;
                RECT 1.875 1.275 2.045 1.955 ;
                RECT 3.795 1.275 3.965 1.615 ;
                RECT 4.755 1.275 4.925 1.615 ;
                RECT 1.875 1.785 2.045 1.955 ;
                RECT 3.795 1.445 3.965 1.615 ;
                RECT 4.755 1.445 4.925 1.615 ;
            LAYER met1 ;
                RECT 1.890 1.800 3.950 1.940 ;
                RECT 3.810 1.460 3.950 1.940 ;
                RECT 3.810 1.460 4.910 1.600 ;
                RECT 1.815 1.755 2.105 1.985 ;
                RECT 3.735 1.415 4.025 1.645 ;
                RECT 4.695 1.415 4.985 1.645 ;
        END
    END B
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
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.635 0.255 1.805 0.585 ;
                RECT 5.955 2.135 6.125 2.465 ;
                RECT 5.235 1.195 5.405 1.525 ;
                RECT 1.635 0.255 1.805 0.595 ;
                RECT 5.235 1.105 5.405 1.445 ;
                RECT 5.235 1.275 5.405 1.955 ;
                RECT 5.235 1.785 6.125 1.955 ;
                RECT 5.955 1.785 6.125 2.465 ;
                RECT 1.635 0.425 1.805 0.595 ;
                RECT 5.235 1.105 5.405 1.275 ;
            LAYER met1 ;
                RECT 1.650 0.440 1.790 0.750 ;
                RECT 1.650 0.610 2.990 0.750 ;
                RECT 2.850 0.610 2.990 1.260 ;
                RECT 2.850 1.120 5.390 1.260 ;
                RECT 1.575 0.395 1.865 0.625 ;
                RECT 5.175 1.075 5.465 1.305 ;
        END
    END X
    PIN XN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.555 0.255 3.725 0.585 ;
                RECT 4.995 2.135 5.165 2.465 ;
                RECT 5.715 1.195 5.885 1.525 ;
                RECT 3.555 0.255 3.965 0.425 ;
                RECT 3.795 0.255 3.965 0.595 ;
                RECT 4.995 2.125 5.165 2.465 ;
                RECT 3.795 0.425 3.965 0.595 ;
                RECT 5.715 1.275 5.885 1.445 ;
                RECT 4.995 2.125 5.165 2.295 ;
                RECT 3.725 0.255 3.795 0.585 ;
                RECT 3.725 0.425 3.795 0.585 ;
            LAYER met1 ;
                RECT 3.810 0.440 3.950 0.920 ;
                RECT 3.810 0.780 6.110 0.920 ;
                RECT 5.970 0.780 6.110 1.430 ;
                RECT 5.730 1.290 6.110 1.430 ;
                RECT 5.730 1.290 5.870 2.280 ;
                RECT 5.010 2.140 5.870 2.280 ;
                RECT 3.735 0.395 4.025 0.625 ;
                RECT 5.655 1.245 5.945 1.475 ;
                RECT 4.935 2.095 5.225 2.325 ;
                RECT 5.945 1.245 5.970 1.430 ;
        END
    END XN
    OBS
        LAYER li1 ;
            RECT 0.195 0.255 0.365 0.585 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 2.595 0.255 2.765 0.585 ;
            RECT 4.515 0.255 4.685 0.585 ;
            RECT 4.995 0.255 5.165 0.585 ;
            RECT 1.635 2.135 1.805 2.465 ;
            RECT 2.115 2.135 2.285 2.465 ;
            RECT 2.595 2.135 2.765 2.465 ;
            RECT 5.475 2.135 5.645 2.465 ;
            RECT 0.915 1.195 1.085 1.525 ;
            RECT 1.395 1.195 1.565 1.525 ;
            RECT 3.315 1.195 3.485 1.525 ;
            RECT 4.275 1.195 4.445 1.525 ;
            RECT 0.000 -0.085 6.440 0.085 ;
            RECT 0.000 2.635 6.440 2.805 ;
            RECT 4.995 0.255 5.405 0.425 ;
            RECT 5.235 0.255 5.405 0.935 ;
            RECT 3.315 0.765 5.405 0.935 ;
            RECT 3.315 0.765 3.485 1.445 ;
            RECT 1.395 0.765 3.485 0.935 ;
            RECT 1.395 0.765 1.565 1.445 ;
            RECT 1.395 1.275 1.565 2.465 ;
            RECT 1.395 2.295 1.805 2.465 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 2.115 2.635 5.645 2.805 ;
            RECT 5.475 2.295 5.645 2.805 ;
            RECT 0.675 -0.085 0.845 0.425 ;
            RECT 0.675 -0.085 2.765 0.085 ;
            RECT 2.595 -0.085 2.765 0.425 ;
            RECT 2.595 -0.085 4.685 0.085 ;
            RECT 4.515 -0.085 4.685 0.425 ;
            RECT 0.195 0.255 0.365 0.935 ;
            RECT 0.195 0.765 1.085 0.935 ;
            RECT 0.915 0.765 1.085 1.445 ;
            RECT 0.915 1.275 1.085 2.295 ;
            RECT 2.595 2.125 2.765 2.465 ;
            RECT 2.595 2.125 4.445 2.295 ;
            RECT 4.275 1.275 4.445 2.295 ;
            RECT 0.915 2.125 1.085 2.295 ;
            RECT 2.595 2.125 2.765 2.295 ;
            RECT 5.165 0.255 5.235 0.585 ;
            RECT 1.565 2.135 1.635 2.465 ;
        LAYER met1 ;
            RECT 0.930 2.140 2.750 2.280 ;
            RECT 0.855 2.095 1.145 2.325 ;
            RECT 2.535 2.095 2.825 2.325 ;
        LAYER mcon ;
            RECT 0.435 1.275 0.605 1.445 ;
            RECT 2.355 1.275 2.525 1.445 ;
            RECT 1.875 1.785 2.045 1.955 ;
            RECT 3.795 1.445 3.965 1.615 ;
            RECT 4.755 1.445 4.925 1.615 ;
            RECT 0.915 2.125 1.085 2.295 ;
            RECT 2.595 2.125 2.765 2.295 ;
            RECT 3.795 0.425 3.965 0.595 ;
            RECT 5.715 1.275 5.885 1.445 ;
            RECT 4.995 2.125 5.165 2.295 ;
            RECT 1.635 0.425 1.805 0.595 ;
            RECT 5.235 1.105 5.405 1.275 ;
    END
END gatelabs__xnx2_1
END LIBRARY

