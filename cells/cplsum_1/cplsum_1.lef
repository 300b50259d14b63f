VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__cplsum_1
    CLASS CORE  ;
    FOREIGN gatelabs__cplsum_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.140 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.115 0.330 2.285 0.660 ;
                RECT 0.435 1.195 0.605 1.525 ;
                RECT 2.115 0.425 2.285 0.935 ;
                RECT 1.875 0.765 2.285 0.935 ;
                RECT 0.435 0.765 0.845 0.935 ;
                RECT 0.435 0.765 0.605 1.445 ;
                RECT 1.875 0.765 2.045 0.935 ;
                RECT 0.675 0.765 0.845 0.935 ;
            LAYER met1 ;
                RECT 0.690 0.780 2.030 0.920 ;
                RECT 1.815 0.735 2.105 0.965 ;
                RECT 0.615 0.735 0.905 0.965 ;
        END
    END CIN
    PIN H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.355 1.195 2.525 1.525 ;
        END
    END H
    PIN HN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.835 1.195 3.005 1.525 ;
        END
    END HN
    PIN S
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.155 0.255 1.325 0.925 ;
                RECT 1.155 2.135 1.325 2.465 ;
                RECT 3.315 1.195 3.485 1.525 ;
                RECT 1.155 0.425 1.565 0.595 ;
                RECT 1.395 0.425 1.565 2.465 ;
                RECT 1.155 2.295 1.565 2.465 ;
                RECT 1.395 1.785 3.485 1.955 ;
                RECT 3.315 1.275 3.485 1.955 ;
                RECT 1.325 0.425 1.395 0.925 ;
                RECT 1.325 2.135 1.395 2.465 ;
        END
    END S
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
            RECT 0.195 0.255 0.365 0.585 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 2.595 0.330 2.765 0.660 ;
            RECT 3.075 0.330 3.245 0.660 ;
            RECT 0.195 2.135 0.365 2.465 ;
            RECT 0.675 2.135 0.845 2.465 ;
            RECT 3.075 2.135 3.245 2.465 ;
            RECT 3.555 2.135 3.725 2.465 ;
            RECT 0.915 1.195 1.085 1.525 ;
            RECT 0.000 -0.085 4.140 0.085 ;
            RECT 0.000 2.635 4.140 2.805 ;
            RECT 0.195 0.255 0.365 0.595 ;
            RECT 0.195 1.785 0.365 2.465 ;
            RECT 0.195 0.425 0.365 0.595 ;
            RECT 0.195 1.785 0.365 1.955 ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 2.595 0.425 2.765 0.935 ;
            RECT 3.075 2.125 3.245 2.465 ;
            RECT 0.915 1.275 1.085 1.785 ;
            RECT 2.595 0.765 2.765 0.935 ;
            RECT 3.075 2.125 3.245 2.295 ;
            RECT 0.915 1.615 1.085 1.785 ;
            RECT 0.675 -0.085 0.845 0.425 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 3.725 2.805 ;
            RECT 3.555 2.295 3.725 2.805 ;
        LAYER met1 ;
            RECT 0.210 0.440 0.350 1.940 ;
            RECT 0.210 0.440 3.230 0.580 ;
            RECT 0.135 0.395 0.425 0.625 ;
            RECT 0.165 1.725 0.395 2.015 ;
            RECT 3.015 0.395 3.305 0.625 ;
            RECT 2.610 0.780 2.750 1.090 ;
            RECT 2.610 0.950 3.470 1.090 ;
            RECT 3.330 0.950 3.470 2.280 ;
            RECT 3.090 2.140 3.470 2.280 ;
            RECT 0.930 1.630 3.470 1.770 ;
            RECT 2.535 0.735 2.825 0.965 ;
            RECT 3.015 2.095 3.305 2.325 ;
            RECT 0.855 1.585 1.145 1.815 ;
            RECT 3.305 2.095 3.330 2.280 ;
        LAYER mcon ;
            RECT 0.195 0.425 0.365 0.595 ;
            RECT 0.195 1.785 0.365 1.955 ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 2.595 0.765 2.765 0.935 ;
            RECT 3.075 2.125 3.245 2.295 ;
            RECT 0.915 1.615 1.085 1.785 ;
            RECT 1.875 0.765 2.045 0.935 ;
            RECT 0.675 0.765 0.845 0.935 ;
    END
END gatelabs__cplsum_1
END LIBRARY

