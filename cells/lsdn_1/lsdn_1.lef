VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE gatelabs_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END gatelabs_dbl
MACRO gatelabs__lsdn_1
    CLASS CORE  ;
    FOREIGN gatelabs__lsdn_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.360 BY 5.440 ;
    SYMMETRY X Y ;
    SITE gatelabs_dbl ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.315 0.855 3.485 1.185 ;
        END
    END A
    PIN VDDL
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 2.775 1.305 4.445 4.135 ;
            LAYER met2 ;
                RECT 0.000 3.840 7.360 4.320 ;
                RECT 3.510 1.800 3.770 4.080 ;
                RECT 3.030 3.100 3.290 4.080 ;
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
                RECT 4.035 0.255 4.205 0.585 ;
                RECT 4.035 1.455 4.205 2.465 ;
                RECT 4.035 0.255 4.445 0.425 ;
                RECT 4.275 0.255 4.445 2.125 ;
                RECT 4.035 1.955 4.445 2.125 ;
                RECT 4.205 0.255 4.275 0.585 ;
                RECT 4.205 1.455 4.275 2.125 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 3.075 0.255 3.245 0.585 ;
            RECT 3.555 0.255 3.725 0.585 ;
            RECT 3.075 1.455 3.245 2.465 ;
            RECT 3.555 1.455 3.725 2.465 ;
            RECT 3.795 0.855 3.965 1.185 ;
            RECT 3.075 3.095 3.245 3.425 ;
            RECT 0.675 2.015 0.845 2.345 ;
            RECT 6.435 2.015 6.605 2.345 ;
            RECT 0.000 -0.085 7.360 0.085 ;
            RECT 0.000 5.355 7.360 5.525 ;
            RECT 0.675 2.015 0.845 2.805 ;
            RECT 6.435 2.015 6.605 2.805 ;
            RECT 2.835 0.255 3.245 0.425 ;
            RECT 2.835 0.255 3.005 2.125 ;
            RECT 2.835 1.955 3.245 2.125 ;
            RECT 2.835 0.595 3.005 0.765 ;
            RECT 3.795 0.935 3.965 1.105 ;
            RECT 3.555 -0.085 3.725 0.425 ;
            RECT 2.955 0.505 3.125 0.675 ;
            RECT 3.005 0.255 3.075 0.585 ;
            RECT 3.005 1.455 3.075 2.125 ;
            RECT 2.955 0.425 3.125 0.505 ;
        LAYER met1 ;
            RECT 3.480 1.800 3.800 2.120 ;
            RECT 3.000 3.100 3.320 3.420 ;
            RECT 2.850 0.610 3.950 0.750 ;
            RECT 3.810 0.610 3.950 1.090 ;
            RECT 2.775 0.565 3.065 0.795 ;
            RECT 3.765 0.875 3.995 1.165 ;
            RECT 3.765 0.750 3.950 0.875 ;
        LAYER mcon ;
            RECT 3.555 1.875 3.725 2.045 ;
            RECT 3.075 3.175 3.245 3.345 ;
            RECT 2.835 0.595 3.005 0.765 ;
            RECT 3.795 0.935 3.965 1.105 ;
    END
END gatelabs__lsdn_1
END LIBRARY

