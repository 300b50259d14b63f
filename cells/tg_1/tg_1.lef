VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__tg_1
    CLASS CORE  ;
    FOREIGN gatelabs__tg_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.840 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.195 0.255 0.365 0.585 ;
                RECT 1.155 2.135 1.325 2.465 ;
                RECT 0.195 0.255 0.365 0.765 ;
                RECT 1.395 2.125 1.565 2.465 ;
                RECT 1.155 2.295 1.565 2.465 ;
                RECT 0.195 0.595 0.365 0.765 ;
                RECT 1.395 2.125 1.565 2.295 ;
                RECT 1.325 2.135 1.395 2.465 ;
                RECT 1.325 2.135 1.395 2.295 ;
            LAYER met1 ;
                RECT 0.210 0.610 0.350 0.920 ;
                RECT 0.210 0.780 1.550 0.920 ;
                RECT 1.410 0.780 1.550 2.280 ;
                RECT 0.165 0.535 0.395 0.825 ;
                RECT 1.335 2.095 1.625 2.325 ;
        END
    END A
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.435 1.025 0.605 1.355 ;
        END
    END EN
    PIN EN_B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.915 1.025 1.085 1.355 ;
        END
    END EN_B
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.840 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 1.840 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 2.030 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.840 2.960 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.675 0.255 0.845 0.585 ;
                RECT 0.675 2.135 0.845 2.465 ;
                RECT 0.675 0.255 1.565 0.425 ;
                RECT 1.395 0.255 1.565 1.955 ;
                RECT 0.675 1.785 1.565 1.955 ;
                RECT 0.675 1.785 0.845 2.465 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 1.840 0.085 ;
            RECT 0.000 2.635 1.840 2.805 ;
        LAYER mcon ;
            RECT 0.195 0.595 0.365 0.765 ;
            RECT 1.395 2.125 1.565 2.295 ;
    END
END gatelabs__tg_1
END LIBRARY

