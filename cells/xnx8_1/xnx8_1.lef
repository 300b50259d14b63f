VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__xnx8_1
    CLASS CORE  ;
    FOREIGN gatelabs__xnx8_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.140 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.595 0.255 2.765 0.585 ;
                RECT 0.915 1.195 1.085 1.525 ;
                RECT 3.315 1.195 3.485 1.525 ;
                RECT 2.595 0.255 2.765 0.595 ;
                RECT 2.595 0.425 2.765 0.595 ;
                RECT 3.315 1.275 3.485 1.445 ;
                RECT 0.915 1.275 1.085 1.445 ;
            LAYER met1 ;
                RECT 2.610 0.440 2.750 0.920 ;
                RECT 2.610 0.780 3.470 0.920 ;
                RECT 3.330 0.780 3.470 1.430 ;
                RECT 2.850 0.780 2.990 1.260 ;
                RECT 0.930 1.120 2.990 1.260 ;
                RECT 0.930 1.120 1.070 1.430 ;
                RECT 2.535 0.395 2.825 0.625 ;
                RECT 3.285 1.215 3.515 1.505 ;
                RECT 0.885 1.215 1.115 1.505 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.555 0.255 3.725 0.585 ;
                RECT 1.395 1.195 1.565 1.525 ;
                RECT 2.835 1.195 3.005 1.525 ;
                RECT 3.555 0.255 3.965 0.425 ;
                RECT 3.795 0.255 3.965 1.955 ;
                RECT 2.835 1.785 3.965 1.955 ;
                RECT 2.835 1.275 3.005 1.955 ;
                RECT 1.395 1.275 1.565 1.615 ;
                RECT 2.835 1.445 3.005 1.615 ;
                RECT 1.395 1.445 1.565 1.615 ;
                RECT 3.725 0.255 3.795 0.585 ;
            LAYER met1 ;
                RECT 1.410 1.460 2.990 1.600 ;
                RECT 2.775 1.415 3.065 1.645 ;
                RECT 1.335 1.415 1.625 1.645 ;
        END
    END B
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 4.140 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 4.140 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 4.330 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 4.140 2.960 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.675 0.255 0.845 0.585 ;
                RECT 0.195 2.135 0.365 2.465 ;
                RECT 1.875 1.195 2.045 1.525 ;
                RECT 0.675 0.255 1.085 0.425 ;
                RECT 0.915 0.255 1.085 0.935 ;
                RECT 0.915 0.765 2.045 0.935 ;
                RECT 1.875 0.765 2.045 1.445 ;
                RECT 0.675 0.595 1.085 0.765 ;
                RECT 0.195 2.125 0.365 2.465 ;
                RECT 0.675 0.595 0.845 0.765 ;
                RECT 0.195 2.125 0.365 2.295 ;
                RECT 0.795 0.680 0.965 0.850 ;
                RECT 0.845 0.255 0.915 0.585 ;
                RECT 0.675 0.585 0.845 0.595 ;
                RECT 0.795 0.585 0.845 0.680 ;
                RECT 0.845 0.585 0.915 0.595 ;
                RECT 0.845 0.585 0.915 0.680 ;
            LAYER met1 ;
                RECT 0.210 0.610 0.830 0.750 ;
                RECT 0.210 0.610 0.350 2.280 ;
                RECT 0.615 0.565 0.905 0.795 ;
                RECT 0.135 2.095 0.425 2.325 ;
        END
    END X
    PIN XN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.075 0.255 3.245 0.585 ;
                RECT 1.635 2.135 1.805 2.465 ;
                RECT 0.435 1.195 0.605 1.525 ;
                RECT 3.075 0.255 3.245 0.935 ;
                RECT 2.355 0.765 3.245 0.935 ;
                RECT 2.355 0.765 2.525 1.955 ;
                RECT 1.395 1.785 2.525 1.955 ;
                RECT 1.395 1.785 1.565 2.465 ;
                RECT 1.395 2.295 1.805 2.465 ;
                RECT 1.155 1.955 1.565 2.125 ;
                RECT 1.155 1.785 1.325 2.125 ;
                RECT 0.195 1.785 1.325 1.955 ;
                RECT 0.195 1.275 0.365 1.955 ;
                RECT 0.195 1.275 0.605 1.445 ;
                RECT 1.515 2.045 1.685 2.215 ;
                RECT 1.565 2.135 1.635 2.465 ;
                RECT 0.365 1.275 0.435 1.525 ;
                RECT 1.325 1.785 1.395 1.955 ;
                RECT 1.515 1.955 1.685 2.045 ;
                RECT 1.325 1.785 1.395 2.125 ;
                RECT 1.515 2.215 1.685 2.295 ;
        END
    END XN
    OBS
        LAYER li1 ;
            RECT 0.195 0.255 0.365 0.925 ;
            RECT 1.635 0.255 1.805 0.585 ;
            RECT 0.675 2.135 0.845 2.465 ;
            RECT 2.115 2.135 2.285 2.465 ;
            RECT 0.000 -0.085 4.140 0.085 ;
            RECT 0.000 2.635 4.140 2.805 ;
            RECT 0.195 -0.085 0.365 0.595 ;
            RECT 0.195 -0.085 1.805 0.085 ;
            RECT 1.635 -0.085 1.805 0.425 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
        LAYER mcon ;
            RECT 2.595 0.425 2.765 0.595 ;
            RECT 3.315 1.275 3.485 1.445 ;
            RECT 0.915 1.275 1.085 1.445 ;
            RECT 2.835 1.445 3.005 1.615 ;
            RECT 1.395 1.445 1.565 1.615 ;
            RECT 0.675 0.595 0.845 0.765 ;
            RECT 0.195 2.125 0.365 2.295 ;
    END
END gatelabs__xnx8_1
END LIBRARY

