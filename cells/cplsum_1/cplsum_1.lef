VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__cplsum_1
    CLASS CORE  ;
    FOREIGN gatelabs__cplsum_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.220 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.115 0.255 2.285 0.585 ;
                RECT 0.675 2.135 0.845 2.465 ;
                RECT 1.395 1.195 1.565 1.525 ;
                RECT 2.115 0.255 3.005 0.425 ;
                RECT 2.835 0.255 3.005 0.595 ;
                RECT 1.395 1.785 2.525 1.955 ;
                RECT 1.395 1.275 1.565 1.955 ;
                RECT 0.675 1.785 1.565 1.955 ;
                RECT 0.675 1.785 0.845 2.465 ;
                RECT 2.835 0.425 3.005 0.595 ;
                RECT 2.355 1.785 2.525 1.955 ;
            LAYER met1 ;
                RECT 2.850 0.440 2.990 1.940 ;
                RECT 2.370 1.800 2.990 1.940 ;
                RECT 2.775 0.395 3.065 0.625 ;
                RECT 2.295 1.755 2.585 1.985 ;
        END
    END CIN
    PIN H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.875 1.195 2.045 1.525 ;
        END
    END H
    PIN HN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.915 1.195 1.085 1.525 ;
        END
    END HN
    PIN S
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.195 0.255 0.365 0.585 ;
                RECT 2.595 2.135 2.765 2.465 ;
                RECT 0.195 0.255 0.365 0.935 ;
                RECT 0.195 0.765 3.005 0.935 ;
                RECT 2.835 0.765 3.005 2.465 ;
                RECT 2.595 2.295 3.005 2.465 ;
                RECT 2.765 2.135 2.835 2.465 ;
        END
    END S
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
    OBS
        LAYER li1 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 1.635 0.255 1.805 0.585 ;
            RECT 1.155 2.135 1.325 2.465 ;
            RECT 2.115 2.135 2.285 2.465 ;
            RECT 0.435 1.195 0.605 1.525 ;
            RECT 2.355 1.195 2.525 1.525 ;
            RECT 0.000 -0.085 3.220 0.085 ;
            RECT 0.000 2.635 3.220 2.805 ;
            RECT 1.635 0.255 1.805 0.595 ;
            RECT 1.155 2.125 1.325 2.465 ;
            RECT 2.355 1.105 2.525 1.445 ;
            RECT 1.635 0.425 1.805 0.595 ;
            RECT 0.435 1.275 0.605 1.445 ;
            RECT 1.155 2.125 1.325 2.295 ;
            RECT 2.355 1.105 2.525 1.275 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 0.675 -0.085 0.845 0.425 ;
        LAYER met1 ;
            RECT 1.650 0.440 1.790 0.920 ;
            RECT 0.450 0.780 1.790 0.920 ;
            RECT 0.450 0.780 0.590 1.430 ;
            RECT 0.450 1.290 0.590 2.280 ;
            RECT 0.450 2.140 1.310 2.280 ;
            RECT 1.650 0.780 2.510 0.920 ;
            RECT 2.370 0.780 2.510 1.260 ;
            RECT 1.575 0.395 1.865 0.625 ;
            RECT 0.405 1.215 0.635 1.505 ;
            RECT 1.095 2.095 1.385 2.325 ;
            RECT 2.325 1.045 2.555 1.335 ;
            RECT 2.325 0.920 2.510 1.045 ;
        LAYER mcon ;
            RECT 2.835 0.425 3.005 0.595 ;
            RECT 2.355 1.785 2.525 1.955 ;
            RECT 1.635 0.425 1.805 0.595 ;
            RECT 0.435 1.275 0.605 1.445 ;
            RECT 1.155 2.125 1.325 2.295 ;
            RECT 2.355 1.105 2.525 1.275 ;
    END
END gatelabs__cplsum_1
END LIBRARY

