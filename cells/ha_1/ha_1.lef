VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__ha_1
    CLASS CORE  ;
    FOREIGN gatelabs__ha_1  ;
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
                RECT 3.075 2.135 3.245 2.465 ;
                RECT 1.875 1.195 2.045 1.525 ;
                RECT 2.595 0.255 2.765 0.935 ;
                RECT 1.875 0.765 2.765 0.935 ;
                RECT 1.875 0.765 2.045 1.445 ;
                RECT 1.875 1.275 2.045 1.955 ;
                RECT 1.875 1.785 3.245 1.955 ;
                RECT 3.075 1.785 3.245 2.465 ;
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
                RECT 1.395 1.275 1.565 1.445 ;
                RECT 2.355 1.275 2.525 1.445 ;
                RECT 1.565 0.255 1.635 0.585 ;
            LAYER met1 ;
                RECT 1.410 1.290 2.510 1.430 ;
                RECT 1.335 1.245 1.625 1.475 ;
                RECT 2.295 1.245 2.585 1.475 ;
        END
    END B
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.075 0.255 3.245 0.585 ;
                RECT 3.555 2.135 3.725 2.465 ;
                RECT 3.075 0.255 3.245 0.935 ;
                RECT 3.075 0.765 3.965 0.935 ;
                RECT 3.795 0.765 3.965 2.465 ;
                RECT 3.555 2.295 3.965 2.465 ;
                RECT 3.725 2.135 3.795 2.465 ;
        END
    END COUT
    PIN SUM
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.195 0.255 0.365 0.925 ;
                RECT 0.195 2.135 0.365 2.465 ;
                RECT 0.915 1.195 1.085 1.525 ;
                RECT 3.315 1.195 3.485 1.525 ;
                RECT 0.195 0.425 0.365 0.935 ;
                RECT 0.915 1.105 1.085 1.445 ;
                RECT 0.915 1.275 1.085 1.955 ;
                RECT 0.195 1.785 1.085 1.955 ;
                RECT 0.195 1.785 0.365 2.465 ;
                RECT 3.315 1.105 3.485 1.445 ;
                RECT 0.195 0.765 0.365 0.935 ;
                RECT 0.915 1.105 1.085 1.275 ;
                RECT 3.315 1.105 3.485 1.275 ;
            LAYER met1 ;
                RECT 0.210 0.780 0.350 1.260 ;
                RECT 0.210 1.120 1.070 1.260 ;
                RECT 0.930 0.950 1.070 1.260 ;
                RECT 0.930 0.950 3.470 1.090 ;
                RECT 3.330 0.950 3.470 1.260 ;
                RECT 0.165 0.705 0.395 0.995 ;
                RECT 0.855 1.075 1.145 1.305 ;
                RECT 3.285 1.045 3.515 1.335 ;
                RECT 0.210 0.995 0.395 1.120 ;
        END
    END SUM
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
    OBS
        LAYER li1 ;
            RECT 0.675 0.255 0.845 0.925 ;
            RECT 2.115 0.255 2.285 0.585 ;
            RECT 3.555 0.255 3.725 0.585 ;
            RECT 0.675 2.135 0.845 2.465 ;
            RECT 1.155 2.135 1.325 2.465 ;
            RECT 2.115 2.135 2.285 2.465 ;
            RECT 0.435 1.195 0.605 1.525 ;
            RECT 2.835 1.195 3.005 1.525 ;
            RECT 0.000 -0.085 4.140 0.085 ;
            RECT 0.000 2.635 4.140 2.805 ;
            RECT 0.675 -0.085 0.845 0.595 ;
            RECT 0.675 -0.085 3.725 0.085 ;
            RECT 3.555 -0.085 3.725 0.425 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 2.115 0.255 2.285 0.595 ;
            RECT 2.835 1.275 3.005 1.615 ;
            RECT 1.395 1.785 1.565 2.465 ;
            RECT 1.155 2.295 1.565 2.465 ;
            RECT 0.435 1.275 0.605 1.615 ;
            RECT 2.115 0.425 2.285 0.595 ;
            RECT 2.835 1.445 3.005 1.615 ;
            RECT 1.395 1.785 1.565 1.955 ;
            RECT 0.435 1.445 0.605 1.615 ;
            RECT 1.325 2.135 1.395 2.465 ;
        LAYER met1 ;
            RECT 2.130 0.440 2.270 0.750 ;
            RECT 2.130 0.610 3.950 0.750 ;
            RECT 3.810 0.610 3.950 1.770 ;
            RECT 2.850 1.630 3.950 1.770 ;
            RECT 2.850 1.460 2.990 1.770 ;
            RECT 1.410 1.630 2.990 1.770 ;
            RECT 1.410 1.630 1.550 1.940 ;
            RECT 0.450 1.630 1.550 1.770 ;
            RECT 0.450 1.460 0.590 1.770 ;
            RECT 2.055 0.395 2.345 0.625 ;
            RECT 2.805 1.385 3.035 1.675 ;
            RECT 1.365 1.725 1.595 2.015 ;
            RECT 0.375 1.415 0.665 1.645 ;
        LAYER mcon ;
            RECT 1.395 1.275 1.565 1.445 ;
            RECT 2.355 1.275 2.525 1.445 ;
            RECT 0.195 0.765 0.365 0.935 ;
            RECT 0.915 1.105 1.085 1.275 ;
            RECT 3.315 1.105 3.485 1.275 ;
            RECT 2.115 0.425 2.285 0.595 ;
            RECT 2.835 1.445 3.005 1.615 ;
            RECT 1.395 1.785 1.565 1.955 ;
            RECT 0.435 1.445 0.605 1.615 ;
    END
END gatelabs__ha_1
END LIBRARY

