VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__xnx8_1
    CLASS CORE  ;
    FOREIGN gatelabs__xnx8_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.220 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.635 0.255 1.805 0.585 ;
                RECT 1.395 1.195 1.565 1.525 ;
                RECT 2.355 1.195 2.525 1.525 ;
                RECT 1.635 0.255 1.805 0.595 ;
                RECT 1.635 0.425 1.805 0.595 ;
                RECT 1.395 1.275 1.565 1.445 ;
                RECT 2.355 1.275 2.525 1.445 ;
            LAYER met1 ;
                RECT 1.650 0.440 1.790 1.430 ;
                RECT 1.410 1.290 1.790 1.430 ;
                RECT 1.650 1.290 2.510 1.430 ;
                RECT 1.575 0.395 1.865 0.625 ;
                RECT 1.335 1.245 1.625 1.475 ;
                RECT 2.295 1.245 2.585 1.475 ;
                RECT 1.625 1.245 1.650 1.430 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.595 0.255 2.765 0.585 ;
                RECT 1.875 1.195 2.045 1.525 ;
                RECT 2.595 0.255 3.005 0.425 ;
                RECT 2.835 0.255 3.005 1.955 ;
                RECT 1.875 1.785 3.005 1.955 ;
                RECT 1.875 1.275 2.045 1.955 ;
                RECT 2.765 0.255 2.835 0.585 ;
        END
    END B
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 3.220 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 3.220 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 3.410 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 3.220 2.960 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.195 0.255 0.365 0.585 ;
                RECT 0.195 2.135 0.365 2.465 ;
                RECT 0.915 1.195 1.085 1.525 ;
                RECT 0.195 0.255 0.365 0.595 ;
                RECT 0.195 2.125 0.365 2.465 ;
                RECT 0.195 0.425 0.365 0.595 ;
                RECT 0.915 1.275 1.085 1.445 ;
                RECT 0.195 2.125 0.365 2.295 ;
            LAYER met1 ;
                RECT 0.210 0.440 0.350 1.430 ;
                RECT 0.210 1.290 1.070 1.430 ;
                RECT 0.210 1.290 0.350 2.280 ;
                RECT 0.135 0.395 0.425 0.625 ;
                RECT 0.855 1.245 1.145 1.475 ;
                RECT 0.135 2.095 0.425 2.325 ;
        END
    END X
    PIN XN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.115 0.255 2.285 0.585 ;
                RECT 1.155 2.135 1.325 2.465 ;
                RECT 0.435 1.195 0.605 1.525 ;
                RECT 2.115 0.255 2.285 0.935 ;
                RECT 0.435 0.765 2.285 0.935 ;
                RECT 0.435 0.765 0.605 1.445 ;
                RECT 0.435 1.275 0.605 1.955 ;
                RECT 0.435 1.785 1.325 1.955 ;
                RECT 1.155 1.785 1.325 2.465 ;
        END
    END XN
    OBS
        LAYER li1 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 0.675 2.135 0.845 2.465 ;
            RECT 2.115 2.135 2.285 2.465 ;
            RECT 0.000 -0.085 3.220 0.085 ;
            RECT 0.000 2.635 3.220 2.805 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 0.675 -0.085 0.845 0.425 ;
        LAYER mcon ;
            RECT 0.195 0.425 0.365 0.595 ;
            RECT 0.915 1.275 1.085 1.445 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 1.635 0.425 1.805 0.595 ;
            RECT 1.395 1.275 1.565 1.445 ;
            RECT 2.355 1.275 2.525 1.445 ;
    END
END gatelabs__xnx8_1
END LIBRARY

