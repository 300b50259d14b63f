VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE gatelabs_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END gatelabs_dbl
MACRO gatelabs__lsup_1
    CLASS CORE  ;
    FOREIGN gatelabs__lsup_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.360 BY 5.440 ;
    SYMMETRY X Y ;
    SITE gatelabs_dbl ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.395 0.995 1.565 1.325 ;
                RECT 1.875 0.995 2.045 1.325 ;
                RECT 2.355 0.995 2.525 1.325 ;
                RECT 1.395 1.075 2.045 1.245 ;
                RECT 1.875 1.075 2.525 1.245 ;
        END
    END A
    PIN VDDL
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 1.815 1.305 3.005 4.135 ;
            LAYER met2 ;
                RECT 0.000 3.840 7.360 4.320 ;
                RECT 2.070 1.970 2.330 4.080 ;
                RECT 2.070 3.100 2.330 4.080 ;
        END
    END VDDL
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 7.360 0.240 ;
                RECT 0.000 5.200 7.360 5.680 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 7.360 1.015 ;
                RECT 0.000 4.425 7.360 5.440 ;
        END
    END VNB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 7.360 2.960 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.915 2.975 7.085 3.645 ;
                RECT 6.915 4.855 7.085 5.185 ;
                RECT 6.915 3.145 7.085 3.825 ;
                RECT 6.915 4.845 7.085 5.185 ;
                RECT 6.915 3.655 7.085 3.825 ;
                RECT 6.915 4.845 7.085 5.015 ;
            LAYER met1 ;
                RECT 6.930 3.670 7.070 5.000 ;
                RECT 6.885 3.595 7.115 3.885 ;
                RECT 6.855 4.815 7.145 5.045 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0.195 0.255 0.365 0.585 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 1.155 0.255 1.325 0.585 ;
            RECT 1.635 0.255 1.805 0.585 ;
            RECT 2.115 0.255 2.285 0.585 ;
            RECT 2.595 0.255 2.765 0.585 ;
            RECT 2.115 1.795 2.285 2.465 ;
            RECT 2.595 1.795 2.765 2.465 ;
            RECT 0.435 0.995 0.605 1.325 ;
            RECT 0.915 0.995 1.085 1.325 ;
            RECT 4.515 2.975 4.685 3.305 ;
            RECT 4.995 2.975 5.165 3.305 ;
            RECT 5.475 2.975 5.645 3.305 ;
            RECT 6.435 2.975 6.605 3.645 ;
            RECT 6.435 4.855 6.605 5.185 ;
            RECT 4.755 4.085 4.925 4.415 ;
            RECT 5.235 4.085 5.405 4.415 ;
            RECT 6.675 4.085 6.845 4.415 ;
            RECT 2.115 3.095 2.285 3.425 ;
            RECT 6.435 2.015 6.605 2.345 ;
            RECT 0.000 -0.085 7.360 0.085 ;
            RECT 0.000 5.355 7.360 5.525 ;
            RECT 4.995 2.635 5.165 3.305 ;
            RECT 6.435 2.635 6.605 3.645 ;
            RECT 6.435 2.015 6.605 2.805 ;
            RECT 0.675 0.255 0.845 0.765 ;
            RECT 0.675 2.125 0.845 2.805 ;
            RECT 0.675 2.635 4.685 2.805 ;
            RECT 4.515 2.635 4.685 3.145 ;
            RECT 4.515 2.975 4.685 3.825 ;
            RECT 4.515 3.655 5.405 3.825 ;
            RECT 5.235 3.655 5.405 4.335 ;
            RECT 0.675 0.595 0.845 0.765 ;
            RECT 0.675 2.125 0.845 2.295 ;
            RECT 1.635 0.255 1.805 0.765 ;
            RECT 5.475 2.125 5.645 3.145 ;
            RECT 5.475 2.975 6.125 3.145 ;
            RECT 5.955 2.975 6.125 4.335 ;
            RECT 5.955 4.165 6.845 4.335 ;
            RECT 5.955 4.165 6.125 4.845 ;
            RECT 4.755 4.675 6.125 4.845 ;
            RECT 4.755 4.165 4.925 4.845 ;
            RECT 1.635 0.595 1.805 0.765 ;
            RECT 5.475 2.125 5.645 2.295 ;
            RECT 2.595 0.255 3.005 0.425 ;
            RECT 2.835 0.255 3.005 2.295 ;
            RECT 2.595 2.125 3.005 2.295 ;
            RECT 2.595 1.615 3.005 1.785 ;
            RECT 0.915 1.615 1.325 1.785 ;
            RECT 0.915 1.075 1.085 1.785 ;
            RECT 0.435 1.075 1.085 1.245 ;
            RECT 2.595 1.615 2.765 1.785 ;
            RECT 1.155 1.615 1.325 1.785 ;
            RECT 0.195 -0.085 0.365 0.425 ;
            RECT 0.195 -0.085 1.325 0.085 ;
            RECT 1.155 -0.085 1.325 0.425 ;
            RECT 1.155 -0.085 2.285 0.085 ;
            RECT 2.115 -0.085 2.285 0.425 ;
            RECT 0.195 0.255 0.365 0.765 ;
            RECT 0.195 2.125 0.365 5.185 ;
            RECT 0.195 5.015 6.605 5.185 ;
            RECT 6.435 5.015 6.605 5.525 ;
            RECT 0.195 0.595 0.365 0.765 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 2.765 0.255 2.835 0.585 ;
            RECT 2.765 1.795 2.835 2.295 ;
            RECT 2.595 1.785 2.765 1.795 ;
            RECT 2.765 1.785 2.835 1.795 ;
        LAYER met1 ;
            RECT 2.040 1.970 2.360 2.290 ;
            RECT 2.040 3.100 2.360 3.420 ;
            RECT 0.690 0.610 0.830 2.280 ;
            RECT 0.645 0.535 0.875 0.825 ;
            RECT 0.615 2.095 0.905 2.325 ;
            RECT 1.650 0.610 5.630 0.750 ;
            RECT 5.490 0.610 5.630 2.280 ;
            RECT 1.575 0.565 1.865 0.795 ;
            RECT 5.415 2.095 5.705 2.325 ;
            RECT 1.170 1.630 2.750 1.770 ;
            RECT 2.535 1.585 2.825 1.815 ;
            RECT 1.095 1.585 1.385 1.815 ;
        LAYER mcon ;
            RECT 2.115 2.045 2.285 2.215 ;
            RECT 2.115 3.175 2.285 3.345 ;
            RECT 0.675 0.595 0.845 0.765 ;
            RECT 0.675 2.125 0.845 2.295 ;
            RECT 1.635 0.595 1.805 0.765 ;
            RECT 5.475 2.125 5.645 2.295 ;
            RECT 2.595 1.615 2.765 1.785 ;
            RECT 1.155 1.615 1.325 1.785 ;
            RECT 6.915 3.655 7.085 3.825 ;
            RECT 6.915 4.845 7.085 5.015 ;
    END
END gatelabs__lsup_1
END LIBRARY

