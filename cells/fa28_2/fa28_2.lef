VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__fa28_2
    CLASS CORE  ;
    FOREIGN gatelabs__fa28_2  ;
    ORIGIN 0.000 0.000 ;
    SIZE 8.280 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.355 1.195 2.525 1.525 ;
                RECT 4.275 1.195 4.445 1.525 ;
                RECT 5.715 1.195 5.885 1.525 ;
                RECT 7.155 1.195 7.325 1.525 ;
                RECT 2.355 1.275 2.525 1.615 ;
                RECT 4.275 1.275 4.445 1.615 ;
                RECT 4.275 1.445 4.445 1.955 ;
                RECT 4.275 1.785 5.885 1.955 ;
                RECT 5.715 1.275 5.885 1.955 ;
                RECT 5.715 1.785 7.325 1.955 ;
                RECT 7.155 1.275 7.325 1.955 ;
                RECT 2.355 1.445 2.525 1.615 ;
                RECT 4.275 1.445 4.445 1.615 ;
            LAYER met1 ;
                RECT 2.370 1.460 4.430 1.600 ;
                RECT 2.295 1.415 2.585 1.645 ;
                RECT 4.215 1.415 4.505 1.645 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.835 1.195 3.005 1.525 ;
                RECT 4.755 1.195 4.925 1.525 ;
                RECT 6.195 1.195 6.365 1.525 ;
                RECT 7.635 1.195 7.805 1.525 ;
                RECT 2.835 0.765 3.005 1.445 ;
                RECT 2.835 0.765 4.925 0.935 ;
                RECT 4.755 0.765 4.925 1.445 ;
                RECT 4.755 0.765 6.365 0.935 ;
                RECT 6.195 0.765 6.365 1.445 ;
                RECT 6.195 0.765 6.605 0.935 ;
                RECT 7.635 1.105 7.805 1.445 ;
                RECT 6.435 0.765 6.605 0.935 ;
                RECT 7.635 1.105 7.805 1.275 ;
            LAYER met1 ;
                RECT 6.450 0.780 7.790 0.920 ;
                RECT 7.650 0.780 7.790 1.260 ;
                RECT 6.375 0.735 6.665 0.965 ;
                RECT 7.605 1.045 7.835 1.335 ;
                RECT 7.605 0.920 7.790 1.045 ;
        END
    END B
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.315 1.195 3.485 1.525 ;
                RECT 5.235 1.195 5.405 1.525 ;
                RECT 6.675 1.195 6.845 1.525 ;
                RECT 3.315 1.275 3.485 1.955 ;
                RECT 5.235 1.275 5.405 1.615 ;
                RECT 6.675 1.275 6.845 1.615 ;
                RECT 3.315 1.785 3.485 1.955 ;
                RECT 5.235 1.445 5.405 1.615 ;
                RECT 6.675 1.445 6.845 1.615 ;
            LAYER met1 ;
                RECT 3.330 1.800 4.910 1.940 ;
                RECT 4.770 1.630 4.910 1.940 ;
                RECT 4.770 1.630 5.390 1.770 ;
                RECT 5.250 1.460 5.390 1.770 ;
                RECT 5.250 1.460 6.830 1.600 ;
                RECT 3.255 1.755 3.545 1.985 ;
                RECT 5.175 1.415 5.465 1.645 ;
                RECT 6.615 1.415 6.905 1.645 ;
        END
    END CIN
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.635 0.255 1.805 0.585 ;
                RECT 1.635 2.135 1.805 2.465 ;
                RECT 1.635 0.255 1.805 0.595 ;
                RECT 1.635 2.125 1.805 2.465 ;
                RECT 1.635 0.425 1.805 0.595 ;
                RECT 1.635 2.125 1.805 2.295 ;
            LAYER met1 ;
                RECT 1.410 0.440 1.790 0.580 ;
                RECT 1.410 0.440 1.550 2.280 ;
                RECT 1.410 2.140 1.790 2.280 ;
                RECT 1.575 0.395 1.865 0.625 ;
                RECT 1.575 2.095 1.865 2.325 ;
                RECT 1.550 0.440 1.575 0.625 ;
                RECT 1.550 2.095 1.575 2.280 ;
        END
    END COUT
    PIN SUM
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.675 0.255 0.845 0.585 ;
                RECT 0.675 2.135 0.845 2.465 ;
                RECT 0.675 0.255 0.845 0.595 ;
                RECT 0.675 2.125 0.845 2.465 ;
                RECT 0.675 0.425 0.845 0.595 ;
                RECT 0.675 2.125 0.845 2.295 ;
            LAYER met1 ;
                RECT 0.690 0.440 0.830 2.280 ;
                RECT 0.615 0.395 0.905 0.625 ;
                RECT 0.615 2.095 0.905 2.325 ;
        END
    END SUM
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 8.280 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 8.280 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 8.470 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 8.280 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.195 0.255 0.365 0.585 ;
            RECT 1.155 0.255 1.325 0.585 ;
            RECT 2.115 0.255 2.285 0.585 ;
            RECT 3.555 0.255 3.725 0.585 ;
            RECT 4.035 0.255 4.205 0.585 ;
            RECT 4.515 0.255 4.685 0.585 ;
            RECT 4.995 0.255 5.165 0.585 ;
            RECT 5.475 0.255 5.645 0.585 ;
            RECT 6.435 0.255 6.605 0.585 ;
            RECT 6.915 0.255 7.085 0.585 ;
            RECT 7.395 0.255 7.565 0.585 ;
            RECT 7.875 0.255 8.045 0.585 ;
            RECT 0.195 2.135 0.365 2.465 ;
            RECT 1.155 2.135 1.325 2.465 ;
            RECT 2.115 2.135 2.285 2.465 ;
            RECT 3.555 2.135 3.725 2.465 ;
            RECT 4.035 2.135 4.205 2.465 ;
            RECT 4.515 2.135 4.685 2.465 ;
            RECT 4.995 2.135 5.165 2.465 ;
            RECT 5.475 2.135 5.645 2.465 ;
            RECT 6.435 2.135 6.605 2.465 ;
            RECT 6.915 2.135 7.085 2.465 ;
            RECT 7.395 2.135 7.565 2.465 ;
            RECT 7.875 2.135 8.045 2.465 ;
            RECT 0.435 1.195 0.605 1.525 ;
            RECT 0.915 1.195 1.085 1.525 ;
            RECT 1.395 1.195 1.565 1.525 ;
            RECT 1.875 1.195 2.045 1.525 ;
            RECT 3.795 1.195 3.965 1.525 ;
            RECT 0.000 -0.085 8.280 0.085 ;
            RECT 0.000 2.635 8.280 2.805 ;
            RECT 4.035 0.255 4.205 0.595 ;
            RECT 4.995 0.255 5.165 0.595 ;
            RECT 4.035 0.425 4.205 0.595 ;
            RECT 4.995 0.425 5.165 0.595 ;
            RECT 6.915 2.125 7.085 2.465 ;
            RECT 7.875 2.125 8.045 2.465 ;
            RECT 6.915 2.125 7.085 2.295 ;
            RECT 7.875 2.125 8.045 2.295 ;
            RECT 4.035 2.125 4.205 2.465 ;
            RECT 4.995 2.125 5.165 2.465 ;
            RECT 4.035 2.125 4.205 2.295 ;
            RECT 4.995 2.125 5.165 2.295 ;
            RECT 3.075 0.255 3.725 0.425 ;
            RECT 3.075 0.255 3.245 0.595 ;
            RECT 0.915 0.765 2.525 0.935 ;
            RECT 0.915 0.765 1.085 1.105 ;
            RECT 0.435 0.935 1.085 1.105 ;
            RECT 0.435 0.935 0.605 1.445 ;
            RECT 0.435 1.275 1.085 1.445 ;
            RECT 0.675 1.275 0.845 1.785 ;
            RECT 0.675 1.615 1.085 1.785 ;
            RECT 0.915 1.615 1.085 1.955 ;
            RECT 0.915 1.785 2.765 1.955 ;
            RECT 2.595 1.785 2.765 2.465 ;
            RECT 2.595 2.295 3.725 2.465 ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 2.355 0.765 2.525 0.935 ;
            RECT 6.915 0.255 7.085 0.935 ;
            RECT 6.915 0.765 8.045 0.935 ;
            RECT 7.875 0.255 8.045 0.935 ;
            RECT 5.955 0.255 6.605 0.425 ;
            RECT 5.955 0.255 6.125 0.595 ;
            RECT 6.435 2.125 6.605 2.465 ;
            RECT 3.795 1.105 3.965 1.445 ;
            RECT 1.875 1.105 2.045 1.445 ;
            RECT 1.395 1.275 2.045 1.445 ;
            RECT 5.955 0.425 6.125 0.595 ;
            RECT 6.435 2.125 6.605 2.295 ;
            RECT 3.795 1.105 3.965 1.275 ;
            RECT 1.875 1.105 2.045 1.275 ;
            RECT 0.195 -0.085 0.365 0.425 ;
            RECT 0.195 -0.085 1.325 0.085 ;
            RECT 1.155 -0.085 1.325 0.425 ;
            RECT 1.155 -0.085 2.285 0.085 ;
            RECT 2.115 -0.085 2.285 0.425 ;
            RECT 2.115 -0.085 4.685 0.085 ;
            RECT 4.515 -0.085 4.685 0.425 ;
            RECT 4.515 -0.085 5.645 0.085 ;
            RECT 5.475 -0.085 5.645 0.425 ;
            RECT 5.475 -0.085 7.565 0.085 ;
            RECT 7.395 -0.085 7.565 0.425 ;
            RECT 0.195 2.295 0.365 2.805 ;
            RECT 0.195 2.635 1.325 2.805 ;
            RECT 1.155 2.295 1.325 2.805 ;
            RECT 1.155 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 2.115 2.635 4.685 2.805 ;
            RECT 4.515 2.295 4.685 2.805 ;
            RECT 4.515 2.635 5.645 2.805 ;
            RECT 5.475 2.295 5.645 2.805 ;
            RECT 5.475 2.635 7.565 2.805 ;
            RECT 7.395 2.295 7.565 2.805 ;
            RECT 0.555 1.485 0.725 1.655 ;
            RECT 0.795 1.700 0.965 1.870 ;
            RECT 0.605 1.275 0.675 1.525 ;
            RECT 0.915 1.105 1.085 1.195 ;
            RECT 0.845 1.275 0.915 1.525 ;
            RECT 0.915 1.525 1.085 1.615 ;
            RECT 0.555 1.445 0.725 1.485 ;
            RECT 0.845 1.525 0.915 1.615 ;
        LAYER met1 ;
            RECT 4.050 0.440 5.150 0.580 ;
            RECT 3.975 0.395 4.265 0.625 ;
            RECT 4.935 0.395 5.225 0.625 ;
            RECT 6.930 2.140 8.030 2.280 ;
            RECT 6.855 2.095 7.145 2.325 ;
            RECT 7.815 2.095 8.105 2.325 ;
            RECT 4.050 2.140 5.150 2.280 ;
            RECT 3.975 2.095 4.265 2.325 ;
            RECT 4.935 2.095 5.225 2.325 ;
            RECT 3.090 0.440 3.230 0.750 ;
            RECT 2.370 0.610 3.230 0.750 ;
            RECT 2.370 0.610 2.510 0.920 ;
            RECT 3.015 0.395 3.305 0.625 ;
            RECT 2.295 0.735 2.585 0.965 ;
            RECT 5.970 0.440 6.110 1.260 ;
            RECT 5.970 1.120 7.310 1.260 ;
            RECT 7.170 1.120 7.310 1.940 ;
            RECT 6.450 1.800 7.310 1.940 ;
            RECT 6.450 1.800 6.590 2.280 ;
            RECT 3.810 0.950 6.110 1.090 ;
            RECT 3.810 0.950 3.950 1.260 ;
            RECT 3.570 0.950 3.950 1.090 ;
            RECT 3.570 0.950 3.710 1.260 ;
            RECT 1.890 1.120 3.710 1.260 ;
            RECT 5.895 0.395 6.185 0.625 ;
            RECT 6.375 2.095 6.665 2.325 ;
            RECT 3.735 1.075 4.025 1.305 ;
            RECT 1.815 1.075 2.105 1.305 ;
            RECT 3.690 1.035 3.830 1.175 ;
            RECT 3.710 0.950 3.810 1.260 ;
            RECT 3.710 1.120 3.810 1.260 ;
            RECT 3.710 1.075 3.735 1.260 ;
            RECT 3.710 1.120 3.735 1.260 ;
        LAYER mcon ;
            RECT 4.035 0.425 4.205 0.595 ;
            RECT 4.995 0.425 5.165 0.595 ;
            RECT 0.675 0.425 0.845 0.595 ;
            RECT 0.675 2.125 0.845 2.295 ;
            RECT 2.355 1.445 2.525 1.615 ;
            RECT 4.275 1.445 4.445 1.615 ;
            RECT 6.915 2.125 7.085 2.295 ;
            RECT 7.875 2.125 8.045 2.295 ;
            RECT 4.035 2.125 4.205 2.295 ;
            RECT 4.995 2.125 5.165 2.295 ;
            RECT 1.635 0.425 1.805 0.595 ;
            RECT 1.635 2.125 1.805 2.295 ;
            RECT 6.435 0.765 6.605 0.935 ;
            RECT 7.635 1.105 7.805 1.275 ;
            RECT 3.075 0.425 3.245 0.595 ;
            RECT 2.355 0.765 2.525 0.935 ;
            RECT 3.315 1.785 3.485 1.955 ;
            RECT 5.235 1.445 5.405 1.615 ;
            RECT 6.675 1.445 6.845 1.615 ;
            RECT 5.955 0.425 6.125 0.595 ;
            RECT 6.435 2.125 6.605 2.295 ;
            RECT 3.795 1.105 3.965 1.275 ;
            RECT 1.875 1.105 2.045 1.275 ;
    END
END gatelabs__fa28_2
END LIBRARY

