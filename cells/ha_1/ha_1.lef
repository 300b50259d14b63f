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
                RECT 2.835 1.105 3.005 1.275 ;
                RECT 0.915 1.275 1.085 1.445 ;
            LAYER met1 ;
                RECT 0.930 1.120 2.990 1.260 ;
                RECT 0.930 1.120 1.070 1.430 ;
                RECT 2.775 1.075 3.065 1.305 ;
                RECT 0.885 1.215 1.115 1.505 ;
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
                RECT 2.355 0.255 2.765 0.425 ;
                RECT 2.355 0.255 2.525 0.595 ;
                RECT 1.155 0.425 1.325 0.935 ;
                RECT 1.155 0.765 1.565 0.935 ;
                RECT 1.395 0.765 1.565 1.445 ;
                RECT 3.315 1.105 3.485 1.445 ;
                RECT 2.355 0.425 2.525 0.595 ;
                RECT 1.155 0.425 1.325 0.595 ;
                RECT 3.315 1.105 3.485 1.275 ;
                RECT 2.525 0.255 2.595 0.585 ;
                RECT 2.525 0.425 2.595 0.585 ;
            LAYER met1 ;
                RECT 1.170 0.440 2.510 0.580 ;
                RECT 2.370 0.440 2.510 0.920 ;
                RECT 2.370 0.780 3.470 0.920 ;
                RECT 3.330 0.780 3.470 1.260 ;
                RECT 2.295 0.395 2.585 0.625 ;
                RECT 1.095 0.395 1.385 0.625 ;
                RECT 3.285 1.045 3.515 1.335 ;
                RECT 3.285 0.920 3.470 1.045 ;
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
                RECT 4.035 0.765 4.445 0.935 ;
                RECT 4.755 2.125 4.925 2.465 ;
                RECT 4.515 2.295 4.925 2.465 ;
                RECT 4.275 0.765 4.445 0.935 ;
                RECT 4.755 2.125 4.925 2.295 ;
                RECT 4.685 2.135 4.755 2.465 ;
                RECT 4.685 2.135 4.755 2.295 ;
            LAYER met1 ;
                RECT 4.290 0.780 4.910 0.920 ;
                RECT 4.770 0.780 4.910 2.280 ;
                RECT 4.215 0.735 4.505 0.965 ;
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
                RECT 0.675 0.255 0.845 0.935 ;
                RECT 1.875 0.765 2.525 0.935 ;
                RECT 2.355 0.765 2.525 1.275 ;
                RECT 2.115 1.105 2.525 1.275 ;
                RECT 2.115 1.105 2.285 1.445 ;
                RECT 1.875 1.275 2.285 1.445 ;
                RECT 0.195 2.125 0.365 2.465 ;
                RECT 2.115 1.275 2.285 1.615 ;
                RECT 1.875 1.445 2.285 1.615 ;
                RECT 1.875 1.445 2.045 1.955 ;
                RECT 1.875 1.785 2.525 1.955 ;
                RECT 3.555 1.785 4.445 1.955 ;
                RECT 4.275 1.615 4.445 1.955 ;
                RECT 4.275 1.615 4.685 1.785 ;
                RECT 4.515 1.275 4.685 1.785 ;
                RECT 4.275 1.275 4.685 1.445 ;
                RECT 0.675 0.765 0.845 0.935 ;
                RECT 1.875 0.765 2.045 0.935 ;
                RECT 0.195 2.125 0.365 2.295 ;
                RECT 2.355 1.785 2.525 1.955 ;
                RECT 3.555 1.785 3.725 1.955 ;
                RECT 2.235 1.190 2.405 1.360 ;
                RECT 1.995 1.360 2.165 1.530 ;
                RECT 4.395 1.700 4.565 1.870 ;
                RECT 2.045 1.195 2.115 1.275 ;
                RECT 2.045 1.195 2.115 1.445 ;
                RECT 2.045 1.275 2.115 1.525 ;
                RECT 4.275 1.525 4.445 1.615 ;
                RECT 4.445 1.275 4.515 1.525 ;
                RECT 4.445 1.525 4.515 1.615 ;
            LAYER met1 ;
                RECT 0.690 0.780 2.030 0.920 ;
                RECT 0.450 0.780 0.830 0.920 ;
                RECT 0.450 0.780 0.590 2.110 ;
                RECT 0.210 1.970 0.590 2.110 ;
                RECT 0.210 1.970 0.350 2.280 ;
                RECT 2.370 1.800 3.710 1.940 ;
                RECT 0.615 0.735 0.905 0.965 ;
                RECT 1.815 0.735 2.105 0.965 ;
                RECT 0.135 2.095 0.425 2.325 ;
                RECT 2.295 1.755 2.585 1.985 ;
                RECT 3.495 1.755 3.785 1.985 ;
                RECT 0.590 0.780 0.615 0.965 ;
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
            RECT 3.795 1.105 3.965 1.445 ;
            RECT 1.635 2.125 1.805 2.465 ;
            RECT 1.395 2.295 1.805 2.465 ;
            RECT 1.395 1.785 1.565 2.465 ;
            RECT 0.435 1.785 1.565 1.955 ;
            RECT 0.435 1.275 0.605 1.955 ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 3.795 1.105 3.965 1.275 ;
            RECT 1.635 2.125 1.805 2.295 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 0.195 -0.085 0.365 0.425 ;
            RECT 0.195 -0.085 1.805 0.085 ;
            RECT 1.635 -0.085 1.805 0.425 ;
            RECT 1.635 -0.085 4.685 0.085 ;
            RECT 4.515 -0.085 4.685 0.425 ;
            RECT 1.565 2.135 1.635 2.465 ;
            RECT 1.565 2.125 1.635 2.465 ;
            RECT 1.565 2.125 1.635 2.295 ;
        LAYER met1 ;
            RECT 3.090 0.440 3.950 0.580 ;
            RECT 3.810 0.440 3.950 1.260 ;
            RECT 3.810 1.120 4.190 1.260 ;
            RECT 4.050 1.120 4.190 2.280 ;
            RECT 1.650 2.140 4.190 2.280 ;
            RECT 3.015 0.395 3.305 0.625 ;
            RECT 3.735 1.075 4.025 1.305 ;
            RECT 1.575 2.095 1.865 2.325 ;
            RECT 4.025 1.120 4.050 1.305 ;
        LAYER mcon ;
            RECT 2.355 0.425 2.525 0.595 ;
            RECT 1.155 0.425 1.325 0.595 ;
            RECT 3.315 1.105 3.485 1.275 ;
            RECT 4.275 0.765 4.445 0.935 ;
            RECT 4.755 2.125 4.925 2.295 ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 3.795 1.105 3.965 1.275 ;
            RECT 1.635 2.125 1.805 2.295 ;
            RECT 2.835 1.105 3.005 1.275 ;
            RECT 0.915 1.275 1.085 1.445 ;
            RECT 0.675 0.765 0.845 0.935 ;
            RECT 1.875 0.765 2.045 0.935 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 2.355 1.785 2.525 1.955 ;
            RECT 3.555 1.785 3.725 1.955 ;
    END
END gatelabs__ha_1
END LIBRARY

