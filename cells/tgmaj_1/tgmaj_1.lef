VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__tgmaj_1
    CLASS CORE  ;
    FOREIGN gatelabs__tgmaj_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.300 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.675 0.255 0.845 0.585 ;
                RECT 1.635 2.135 1.805 2.465 ;
                RECT 0.675 0.255 0.845 0.935 ;
                RECT 0.675 0.765 2.045 0.935 ;
                RECT 1.875 0.765 2.045 2.465 ;
                RECT 1.635 2.295 2.045 2.465 ;
                RECT 1.805 2.135 1.875 2.465 ;
        END
    END A
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.635 0.255 1.805 0.585 ;
                RECT 0.675 2.135 0.845 2.465 ;
                RECT 1.635 0.255 2.045 0.425 ;
                RECT 1.875 0.255 2.045 0.595 ;
                RECT 0.195 2.125 0.365 2.465 ;
                RECT 0.195 2.295 0.845 2.465 ;
                RECT 1.875 0.425 2.045 0.595 ;
                RECT 0.195 2.125 0.365 2.295 ;
                RECT 1.805 0.255 1.875 0.585 ;
                RECT 1.805 0.425 1.875 0.585 ;
            LAYER met1 ;
                RECT 1.890 0.440 2.030 1.940 ;
                RECT 0.210 1.800 2.030 1.940 ;
                RECT 0.210 1.800 0.350 2.280 ;
                RECT 1.815 0.395 2.105 0.625 ;
                RECT 0.135 2.095 0.425 2.325 ;
        END
    END CIN
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.155 0.255 1.325 0.585 ;
                RECT 1.155 2.135 1.325 2.465 ;
                RECT 1.155 0.255 1.325 0.595 ;
                RECT 0.435 1.105 0.605 1.955 ;
                RECT 0.435 1.785 1.325 1.955 ;
                RECT 1.155 1.785 1.325 2.465 ;
                RECT 1.155 0.425 1.325 0.595 ;
                RECT 0.435 1.105 0.605 1.275 ;
            LAYER met1 ;
                RECT 0.450 0.440 1.310 0.580 ;
                RECT 0.450 0.440 0.590 1.260 ;
                RECT 1.095 0.395 1.385 0.625 ;
                RECT 0.405 1.045 0.635 1.335 ;
        END
    END COUT
    PIN H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.395 1.195 1.565 1.525 ;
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
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 2.300 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 2.300 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 2.490 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 2.300 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 2.300 0.085 ;
            RECT 0.000 2.635 2.300 2.805 ;
        LAYER mcon ;
            RECT 1.875 0.425 2.045 0.595 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 1.155 0.425 1.325 0.595 ;
            RECT 0.435 1.105 0.605 1.275 ;
    END
END gatelabs__tgmaj_1
END LIBRARY

