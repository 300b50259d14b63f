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
                RECT 3.555 0.255 3.725 0.935 ;
                RECT 2.835 0.765 3.725 0.935 ;
                RECT 2.835 0.765 3.005 1.445 ;
                RECT 2.835 1.275 3.005 2.465 ;
                RECT 2.835 2.295 4.205 2.465 ;
                RECT 0.915 0.765 3.005 0.935 ;
                RECT 0.915 0.765 1.085 1.445 ;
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
                RECT 2.595 0.255 2.765 0.595 ;
                RECT 2.595 0.425 2.765 0.595 ;
                RECT 3.315 1.275 3.485 1.445 ;
                RECT 1.395 1.275 1.565 1.445 ;
            LAYER met1 ;
                RECT 2.610 0.440 2.750 1.430 ;
                RECT 2.610 1.290 3.470 1.430 ;
                RECT 1.410 1.290 2.750 1.430 ;
                RECT 2.535 0.395 2.825 0.625 ;
                RECT 3.255 1.245 3.545 1.475 ;
                RECT 1.335 1.245 1.625 1.475 ;
        END
    END B
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.035 0.255 4.205 0.585 ;
                RECT 4.515 2.135 4.685 2.465 ;
                RECT 4.035 0.255 4.205 0.935 ;
                RECT 4.035 0.765 4.925 0.935 ;
                RECT 4.755 0.765 4.925 2.465 ;
                RECT 4.515 2.295 4.925 2.465 ;
                RECT 4.685 2.135 4.755 2.465 ;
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
                RECT 0.675 0.255 0.845 0.595 ;
                RECT 0.195 2.125 0.365 2.465 ;
                RECT 2.115 1.275 2.285 1.785 ;
                RECT 1.875 1.275 2.285 1.445 ;
                RECT 3.315 1.785 4.445 1.955 ;
                RECT 4.275 1.275 4.445 1.955 ;
                RECT 0.675 0.425 0.845 0.595 ;
                RECT 0.195 2.125 0.365 2.295 ;
                RECT 2.115 1.615 2.285 1.785 ;
                RECT 3.315 1.785 3.485 1.955 ;
                RECT 1.995 1.485 2.165 1.655 ;
                RECT 2.045 1.275 2.115 1.525 ;
                RECT 1.995 1.445 2.165 1.485 ;
            LAYER met1 ;
                RECT 0.690 0.440 0.830 2.280 ;
                RECT 0.210 2.140 0.830 2.280 ;
                RECT 0.690 1.630 2.270 1.770 ;
                RECT 2.130 1.630 2.270 1.940 ;
                RECT 2.130 1.800 3.470 1.940 ;
                RECT 0.615 0.395 0.905 0.625 ;
                RECT 0.135 2.095 0.425 2.325 ;
                RECT 2.055 1.585 2.345 1.815 ;
                RECT 3.255 1.755 3.545 1.985 ;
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
            RECT 1.635 2.125 1.805 2.465 ;
            RECT 1.635 1.785 1.805 2.295 ;
            RECT 0.435 1.785 1.805 1.955 ;
            RECT 0.435 1.275 0.605 1.955 ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 3.795 1.275 3.965 1.445 ;
            RECT 1.635 2.125 1.805 2.295 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 0.195 -0.085 0.365 0.425 ;
            RECT 0.195 -0.085 1.805 0.085 ;
            RECT 1.635 -0.085 1.805 0.425 ;
            RECT 1.635 -0.085 4.685 0.085 ;
            RECT 4.515 -0.085 4.685 0.425 ;
        LAYER met1 ;
            RECT 3.090 0.440 3.230 1.090 ;
            RECT 3.090 0.950 3.950 1.090 ;
            RECT 3.810 0.950 3.950 1.430 ;
            RECT 3.810 1.290 3.950 2.280 ;
            RECT 1.650 2.140 3.950 2.280 ;
            RECT 3.015 0.395 3.305 0.625 ;
            RECT 3.765 1.215 3.995 1.505 ;
            RECT 1.575 2.095 1.865 2.325 ;
            RECT 3.765 1.090 3.950 1.215 ;
        LAYER mcon ;
            RECT 2.595 0.425 2.765 0.595 ;
            RECT 3.315 1.275 3.485 1.445 ;
            RECT 1.395 1.275 1.565 1.445 ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 3.795 1.275 3.965 1.445 ;
            RECT 1.635 2.125 1.805 2.295 ;
            RECT 0.675 0.425 0.845 0.595 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 2.115 1.615 2.285 1.785 ;
            RECT 3.315 1.785 3.485 1.955 ;
    END
END gatelabs__ha_1
END LIBRARY

