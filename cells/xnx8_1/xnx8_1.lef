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
                RECT 1.395 1.080 1.565 1.410 ;
                RECT 2.355 1.080 2.525 1.410 ;
                RECT 1.395 0.255 1.805 0.425 ;
                RECT 1.395 0.255 1.565 1.330 ;
                RECT 1.395 1.160 1.565 1.785 ;
                RECT 1.395 1.615 1.805 1.785 ;
                RECT 2.595 1.160 2.765 1.785 ;
                RECT 2.355 1.160 2.765 1.330 ;
                RECT 1.635 1.615 1.805 1.785 ;
                RECT 2.595 1.615 2.765 1.785 ;
                RECT 1.565 0.255 1.635 0.585 ;
                RECT 2.525 1.160 2.595 1.410 ;
            LAYER met1 ;
                RECT 1.650 1.630 2.750 1.770 ;
                RECT 1.575 1.585 1.865 1.815 ;
                RECT 2.535 1.585 2.825 1.815 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.595 0.255 2.765 0.585 ;
                RECT 1.875 1.080 2.045 1.410 ;
                RECT 2.595 0.255 2.765 0.765 ;
                RECT 2.595 0.595 2.765 0.765 ;
                RECT 1.875 1.160 2.045 1.330 ;
            LAYER met1 ;
                RECT 2.610 0.610 2.750 1.315 ;
                RECT 1.890 1.175 2.750 1.315 ;
                RECT 2.565 0.535 2.795 0.825 ;
                RECT 1.815 1.130 2.105 1.360 ;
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
                RECT 0.915 1.080 1.085 1.410 ;
                RECT 0.195 0.255 0.365 0.765 ;
                RECT 0.915 0.765 1.085 1.330 ;
                RECT 0.915 1.160 1.085 1.955 ;
                RECT 0.195 1.785 1.085 1.955 ;
                RECT 0.195 1.785 0.365 2.465 ;
                RECT 0.195 0.595 0.365 0.765 ;
                RECT 0.915 0.765 1.085 0.935 ;
            LAYER met1 ;
                RECT 0.210 0.610 0.350 0.920 ;
                RECT 0.210 0.780 1.070 0.920 ;
                RECT 0.165 0.535 0.395 0.825 ;
                RECT 0.855 0.735 1.145 0.965 ;
        END
    END X
    PIN XN
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.115 0.255 2.285 0.585 ;
                RECT 1.155 2.135 1.325 2.465 ;
                RECT 0.435 1.080 0.605 1.410 ;
                RECT 2.115 0.255 2.285 0.765 ;
                RECT 1.155 2.125 1.325 2.465 ;
                RECT 2.115 0.595 2.285 0.765 ;
                RECT 0.435 1.160 0.605 1.330 ;
                RECT 1.155 2.125 1.325 2.295 ;
            LAYER met1 ;
                RECT 2.130 0.610 2.270 0.920 ;
                RECT 1.410 0.780 2.270 0.920 ;
                RECT 1.410 0.780 1.550 1.315 ;
                RECT 0.450 1.175 1.550 1.315 ;
                RECT 1.170 1.175 1.310 2.280 ;
                RECT 2.085 0.535 2.315 0.825 ;
                RECT 0.375 1.130 0.665 1.360 ;
                RECT 1.095 2.095 1.385 2.325 ;
        END
    END XN
    OBS
        LAYER li1 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 0.675 2.135 0.845 2.465 ;
            RECT 2.115 1.795 2.285 2.465 ;
            RECT 0.000 -0.085 3.220 0.085 ;
            RECT 0.000 2.635 3.220 2.805 ;
            RECT 0.675 -0.085 0.845 0.425 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 2.285 2.805 ;
            RECT 2.115 2.125 2.285 2.805 ;
        LAYER mcon ;
            RECT 2.115 0.595 2.285 0.765 ;
            RECT 0.435 1.160 0.605 1.330 ;
            RECT 1.155 2.125 1.325 2.295 ;
            RECT 0.195 0.595 0.365 0.765 ;
            RECT 0.915 0.765 1.085 0.935 ;
            RECT 1.635 1.615 1.805 1.785 ;
            RECT 2.595 1.615 2.765 1.785 ;
            RECT 2.595 0.595 2.765 0.765 ;
            RECT 1.875 1.160 2.045 1.330 ;
    END
END gatelabs__xnx8_1
END LIBRARY

