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
    SIZE 8.280 BY 5.440 ;
    SYMMETRY X Y ;
    SITE gatelabs_dbl ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.355 0.995 2.525 1.325 ;
                RECT 2.835 0.995 3.005 1.325 ;
                RECT 3.315 0.995 3.485 1.325 ;
                RECT 2.355 1.075 3.005 1.245 ;
                RECT 2.835 1.075 3.485 1.245 ;
        END
    END A
    PIN VDDL
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 2.775 1.305 3.965 4.135 ;
            LAYER met2 ;
                RECT 0.000 3.840 8.280 4.320 ;
                RECT 3.030 1.970 3.290 4.080 ;
                RECT 3.030 3.100 3.290 4.080 ;
        END
    END VDDL
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 8.280 0.240 ;
                RECT 0.000 5.200 8.280 5.680 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 8.280 1.015 ;
                RECT 0.000 4.425 8.280 5.440 ;
        END
    END VNB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 8.280 2.960 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.875 2.975 8.045 3.645 ;
                RECT 7.875 4.855 8.045 5.185 ;
                RECT 7.875 3.145 8.045 3.825 ;
                RECT 7.875 4.845 8.045 5.185 ;
                RECT 7.875 3.655 8.045 3.825 ;
                RECT 7.875 4.845 8.045 5.015 ;
            LAYER met1 ;
                RECT 7.890 3.670 8.030 5.000 ;
                RECT 7.845 3.595 8.075 3.885 ;
                RECT 7.815 4.815 8.105 5.045 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 1.155 0.255 1.325 0.585 ;
            RECT 1.635 0.255 1.805 0.585 ;
            RECT 2.115 0.255 2.285 0.585 ;
            RECT 2.595 0.255 2.765 0.585 ;
            RECT 3.075 0.255 3.245 0.585 ;
            RECT 3.555 0.255 3.725 0.585 ;
            RECT 3.075 1.795 3.245 2.465 ;
            RECT 3.555 1.795 3.725 2.465 ;
            RECT 1.395 0.995 1.565 1.325 ;
            RECT 1.875 0.995 2.045 1.325 ;
            RECT 5.475 2.975 5.645 3.305 ;
            RECT 5.955 2.975 6.125 3.305 ;
            RECT 6.435 2.975 6.605 3.305 ;
            RECT 7.395 2.975 7.565 3.645 ;
            RECT 7.395 4.855 7.565 5.185 ;
            RECT 5.715 4.085 5.885 4.415 ;
            RECT 6.195 4.085 6.365 4.415 ;
            RECT 7.635 4.085 7.805 4.415 ;
            RECT 3.075 3.095 3.245 3.425 ;
            RECT 0.675 2.015 0.845 2.345 ;
            RECT 7.395 2.015 7.565 2.345 ;
            RECT 0.000 -0.085 8.280 0.085 ;
            RECT 0.000 5.355 8.280 5.525 ;
            RECT 5.955 2.635 6.125 3.305 ;
            RECT 7.395 2.635 7.565 3.645 ;
            RECT 0.675 2.015 0.845 2.805 ;
            RECT 7.395 2.015 7.565 2.805 ;
            RECT 1.635 0.255 1.805 0.765 ;
            RECT 1.635 2.125 1.805 2.805 ;
            RECT 1.635 2.635 5.645 2.805 ;
            RECT 5.475 2.635 5.645 3.145 ;
            RECT 5.475 2.975 5.645 3.825 ;
            RECT 5.475 3.655 6.365 3.825 ;
            RECT 6.195 3.655 6.365 4.335 ;
            RECT 1.635 0.595 1.805 0.765 ;
            RECT 1.635 2.125 1.805 2.295 ;
            RECT 2.595 0.255 2.765 0.595 ;
            RECT 6.435 2.125 6.605 3.145 ;
            RECT 6.435 2.975 7.085 3.145 ;
            RECT 6.915 2.975 7.085 4.335 ;
            RECT 6.915 4.165 7.805 4.335 ;
            RECT 6.915 4.165 7.085 4.845 ;
            RECT 5.715 4.675 7.085 4.845 ;
            RECT 5.715 4.165 5.885 4.845 ;
            RECT 2.595 0.425 2.765 0.595 ;
            RECT 6.435 2.125 6.605 2.295 ;
            RECT 3.555 0.255 3.965 0.425 ;
            RECT 3.795 0.255 3.965 2.295 ;
            RECT 3.555 2.125 3.965 2.295 ;
            RECT 3.555 1.615 3.965 1.785 ;
            RECT 1.875 1.615 2.285 1.785 ;
            RECT 1.875 1.075 2.045 1.785 ;
            RECT 1.395 1.075 2.045 1.245 ;
            RECT 3.555 1.615 3.725 1.785 ;
            RECT 2.115 1.615 2.285 1.785 ;
            RECT 1.155 -0.085 1.325 0.425 ;
            RECT 1.155 -0.085 2.285 0.085 ;
            RECT 2.115 -0.085 2.285 0.425 ;
            RECT 2.115 -0.085 3.245 0.085 ;
            RECT 3.075 -0.085 3.245 0.425 ;
            RECT 0.915 0.255 1.325 0.425 ;
            RECT 0.915 0.255 1.085 1.785 ;
            RECT 0.915 1.615 1.325 1.785 ;
            RECT 1.155 1.615 1.325 5.185 ;
            RECT 1.155 5.015 7.565 5.185 ;
            RECT 7.395 5.015 7.565 5.525 ;
            RECT 1.085 0.255 1.155 0.585 ;
            RECT 3.725 0.255 3.795 0.585 ;
            RECT 3.725 1.795 3.795 2.295 ;
            RECT 3.555 1.785 3.725 1.795 ;
            RECT 3.725 1.785 3.795 1.795 ;
        LAYER met1 ;
            RECT 3.000 1.970 3.320 2.290 ;
            RECT 3.000 3.100 3.320 3.420 ;
            RECT 1.650 0.610 1.790 2.280 ;
            RECT 1.605 0.535 1.835 0.825 ;
            RECT 1.575 2.095 1.865 2.325 ;
            RECT 2.610 0.440 6.590 0.580 ;
            RECT 6.450 0.440 6.590 2.280 ;
            RECT 2.535 0.395 2.825 0.625 ;
            RECT 6.375 2.095 6.665 2.325 ;
            RECT 2.130 1.630 3.710 1.770 ;
            RECT 3.495 1.585 3.785 1.815 ;
            RECT 2.055 1.585 2.345 1.815 ;
        LAYER mcon ;
            RECT 3.075 2.045 3.245 2.215 ;
            RECT 3.075 3.175 3.245 3.345 ;
            RECT 1.635 0.595 1.805 0.765 ;
            RECT 1.635 2.125 1.805 2.295 ;
            RECT 2.595 0.425 2.765 0.595 ;
            RECT 6.435 2.125 6.605 2.295 ;
            RECT 3.555 1.615 3.725 1.785 ;
            RECT 2.115 1.615 2.285 1.785 ;
            RECT 7.875 3.655 8.045 3.825 ;
            RECT 7.875 4.845 8.045 5.015 ;
    END
END gatelabs__lsup_1
END LIBRARY

