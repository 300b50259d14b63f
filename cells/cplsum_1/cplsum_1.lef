VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__cplsum_1
    CLASS CORE  ;
    FOREIGN gatelabs__cplsum_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.060 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.075 0.330 3.245 0.660 ;
                RECT 1.395 1.195 1.565 1.525 ;
                RECT 2.835 0.425 3.245 0.595 ;
                RECT 2.835 0.425 3.005 1.615 ;
                RECT 2.595 1.445 3.005 1.615 ;
                RECT 1.395 1.275 1.565 1.615 ;
                RECT 2.595 1.445 2.765 1.615 ;
                RECT 1.395 1.445 1.565 1.615 ;
                RECT 3.005 0.425 3.075 0.660 ;
            LAYER met1 ;
                RECT 2.610 1.460 2.750 1.940 ;
                RECT 1.410 1.800 2.750 1.940 ;
                RECT 1.410 1.460 1.550 1.940 ;
                RECT 2.565 1.385 2.795 1.675 ;
                RECT 1.365 1.385 1.595 1.675 ;
                RECT 2.565 1.675 2.750 1.800 ;
                RECT 1.410 1.675 1.595 1.800 ;
        END
    END CIN
    PIN H
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.315 1.195 3.485 1.525 ;
        END
    END H
    PIN HN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.795 1.195 3.965 1.525 ;
        END
    END HN
    PIN S
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.115 0.330 2.285 0.660 ;
                RECT 2.115 2.135 2.285 2.465 ;
                RECT 4.275 1.195 4.445 1.525 ;
                RECT 2.115 2.125 2.285 2.465 ;
                RECT 2.115 2.125 3.725 2.295 ;
                RECT 4.275 1.275 4.445 1.615 ;
                RECT 2.115 0.425 2.285 0.595 ;
                RECT 2.115 2.125 2.285 2.295 ;
                RECT 3.555 2.125 3.725 2.295 ;
                RECT 4.275 1.445 4.445 1.615 ;
            LAYER met1 ;
                RECT 1.890 0.440 2.270 0.580 ;
                RECT 1.890 0.440 2.030 0.750 ;
                RECT 0.690 0.610 2.030 0.750 ;
                RECT 0.690 0.610 0.830 2.280 ;
                RECT 0.690 2.140 2.270 2.280 ;
                RECT 3.570 1.800 3.710 2.280 ;
                RECT 3.570 1.800 4.430 1.940 ;
                RECT 4.290 1.460 4.430 1.940 ;
                RECT 2.055 0.395 2.345 0.625 ;
                RECT 2.055 2.095 2.345 2.325 ;
                RECT 3.495 2.095 3.785 2.325 ;
                RECT 4.245 1.385 4.475 1.675 ;
                RECT 2.030 0.440 2.055 0.625 ;
                RECT 2.030 0.610 2.055 0.625 ;
                RECT 4.245 1.675 4.430 1.800 ;
        END
    END S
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
            RECT 1.155 0.330 1.325 0.660 ;
            RECT 1.635 0.330 1.805 0.660 ;
            RECT 3.555 0.330 3.725 0.660 ;
            RECT 4.035 0.330 4.205 0.660 ;
            RECT 1.155 2.135 1.325 2.465 ;
            RECT 1.635 2.135 1.805 2.465 ;
            RECT 4.035 2.135 4.205 2.465 ;
            RECT 4.515 2.135 4.685 2.465 ;
            RECT 1.875 1.195 2.045 1.525 ;
            RECT 0.000 -0.085 5.060 0.085 ;
            RECT 0.000 2.635 5.060 2.805 ;
            RECT 0.915 0.425 1.325 0.595 ;
            RECT 0.915 0.425 1.085 2.465 ;
            RECT 0.915 2.295 1.325 2.465 ;
            RECT 0.915 1.785 4.925 1.955 ;
            RECT 4.755 0.425 4.925 1.955 ;
            RECT 4.035 0.425 4.925 0.595 ;
            RECT 3.555 0.425 3.725 0.765 ;
            RECT 4.035 2.125 4.205 2.465 ;
            RECT 2.355 0.935 2.525 1.275 ;
            RECT 1.875 1.105 2.525 1.275 ;
            RECT 1.875 1.105 2.045 1.445 ;
            RECT 3.555 0.595 3.725 0.765 ;
            RECT 4.035 2.125 4.205 2.295 ;
            RECT 2.355 0.935 2.525 1.105 ;
            RECT 1.635 -0.085 1.805 0.595 ;
            RECT 1.635 2.295 1.805 2.805 ;
            RECT 1.635 2.635 4.685 2.805 ;
            RECT 4.515 2.295 4.685 2.805 ;
            RECT 1.085 0.425 1.155 0.660 ;
            RECT 1.085 2.135 1.155 2.465 ;
        LAYER met1 ;
            RECT 3.570 0.610 4.910 0.750 ;
            RECT 4.770 0.610 4.910 2.280 ;
            RECT 4.050 2.140 4.910 2.280 ;
            RECT 3.810 0.610 3.950 1.090 ;
            RECT 2.370 0.950 3.950 1.090 ;
            RECT 3.495 0.565 3.785 0.795 ;
            RECT 3.975 2.095 4.265 2.325 ;
            RECT 2.295 0.905 2.585 1.135 ;
            RECT 3.785 0.610 3.810 0.795 ;
        LAYER mcon ;
            RECT 3.555 0.595 3.725 0.765 ;
            RECT 4.035 2.125 4.205 2.295 ;
            RECT 2.355 0.935 2.525 1.105 ;
            RECT 2.595 1.445 2.765 1.615 ;
            RECT 1.395 1.445 1.565 1.615 ;
            RECT 2.115 0.425 2.285 0.595 ;
            RECT 2.115 2.125 2.285 2.295 ;
            RECT 3.555 2.125 3.725 2.295 ;
            RECT 4.275 1.445 4.445 1.615 ;
    END
END gatelabs__cplsum_1
END LIBRARY

