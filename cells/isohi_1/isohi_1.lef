VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE gatelabs_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END gatelabs_dbl
MACRO gatelabs__isohi_1
    CLASS CORE  ;
    FOREIGN gatelabs__isohi_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.300 BY 5.440 ;
    SYMMETRY X Y ;
    SITE gatelabs_dbl ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.915 1.025 1.085 1.355 ;
        END
    END A
    PIN SLEEP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.435 1.025 0.605 1.355 ;
        END
    END SLEEP
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 2.300 0.240 ;
                RECT 0.000 5.200 2.300 5.680 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 2.300 1.015 ;
                RECT 0.000 4.425 2.300 5.440 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 2.490 4.135 ;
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
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.635 0.255 1.805 0.585 ;
                RECT 1.635 1.795 1.805 2.465 ;
                RECT 1.635 0.255 2.045 0.425 ;
                RECT 1.875 0.255 2.045 2.295 ;
                RECT 1.635 2.125 2.045 2.295 ;
                RECT 1.805 0.255 1.875 0.585 ;
                RECT 1.805 1.795 1.875 2.295 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0.195 0.255 0.365 0.585 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 1.155 0.255 1.325 0.585 ;
            RECT 0.195 1.795 0.365 2.465 ;
            RECT 1.155 1.795 1.325 2.465 ;
            RECT 1.395 1.025 1.565 1.355 ;
            RECT 0.000 -0.085 2.300 0.085 ;
            RECT 0.000 5.355 2.300 5.525 ;
            RECT 1.155 1.795 1.325 2.805 ;
            RECT 0.675 0.255 0.845 0.765 ;
            RECT 0.675 0.595 0.845 0.765 ;
            RECT 1.395 1.105 1.565 1.275 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 0.195 -0.085 0.365 0.425 ;
            RECT 0.195 -0.085 1.325 0.085 ;
            RECT 1.155 -0.085 1.325 0.425 ;
        LAYER met1 ;
            RECT 0.690 0.610 0.830 0.920 ;
            RECT 0.690 0.780 1.550 0.920 ;
            RECT 1.410 0.780 1.550 1.260 ;
            RECT 1.410 1.120 1.550 2.280 ;
            RECT 0.210 2.140 1.550 2.280 ;
            RECT 0.645 0.535 0.875 0.825 ;
            RECT 1.365 1.045 1.595 1.335 ;
            RECT 0.135 2.095 0.425 2.325 ;
            RECT 1.365 0.920 1.550 1.045 ;
        LAYER mcon ;
            RECT 0.675 0.595 0.845 0.765 ;
            RECT 1.395 1.105 1.565 1.275 ;
            RECT 0.195 2.125 0.365 2.295 ;
    END
END gatelabs__isohi_1
END LIBRARY

