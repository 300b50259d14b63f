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
    SIZE 5.060 BY 5.440 ;
    SYMMETRY X Y ;
    SITE gatelabs_dbl ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.355 0.855 2.525 1.185 ;
        END
    END A
    PIN VDDL
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 1.815 1.305 3.485 4.135 ;
            LAYER met2 ;
                RECT 0.000 3.840 5.060 4.320 ;
                RECT 2.550 1.800 2.810 4.080 ;
                RECT 2.070 3.100 2.330 4.080 ;
        END
    END VDDL
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 5.060 0.240 ;
                RECT 0.000 5.200 5.060 5.680 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 5.060 1.015 ;
                RECT 0.000 4.425 5.060 5.440 ;
        END
    END VNB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 5.060 2.960 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.075 0.255 3.245 0.585 ;
                RECT 3.075 1.455 3.245 2.465 ;
                RECT 3.075 0.255 3.485 0.425 ;
                RECT 3.315 0.255 3.485 2.125 ;
                RECT 3.075 1.955 3.485 2.125 ;
                RECT 3.245 0.255 3.315 0.585 ;
                RECT 3.245 1.455 3.315 2.125 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 2.115 0.255 2.285 0.585 ;
            RECT 2.595 0.255 2.765 0.585 ;
            RECT 2.115 1.455 2.285 2.465 ;
            RECT 2.595 1.455 2.765 2.465 ;
            RECT 2.835 0.855 3.005 1.185 ;
            RECT 2.115 3.095 2.285 3.425 ;
            RECT 0.000 -0.085 5.060 0.085 ;
            RECT 0.000 5.355 5.060 5.525 ;
            RECT 1.875 0.255 2.285 0.425 ;
            RECT 1.875 0.255 2.045 2.125 ;
            RECT 1.875 1.955 2.285 2.125 ;
            RECT 1.875 0.595 2.045 0.765 ;
            RECT 2.835 0.935 3.005 1.105 ;
            RECT 2.595 -0.085 2.765 0.425 ;
            RECT 2.045 0.255 2.115 0.585 ;
            RECT 2.045 1.455 2.115 2.125 ;
        LAYER met1 ;
            RECT 2.520 1.800 2.840 2.120 ;
            RECT 2.040 3.100 2.360 3.420 ;
            RECT 1.890 0.610 2.990 0.750 ;
            RECT 2.850 0.610 2.990 1.090 ;
            RECT 1.815 0.565 2.105 0.795 ;
            RECT 2.805 0.875 3.035 1.165 ;
            RECT 2.805 0.750 2.990 0.875 ;
        LAYER mcon ;
            RECT 2.595 1.875 2.765 2.045 ;
            RECT 2.115 3.175 2.285 3.345 ;
            RECT 1.875 0.595 2.045 0.765 ;
            RECT 2.835 0.935 3.005 1.105 ;
    END
END gatelabs__lsdn_1
END LIBRARY

