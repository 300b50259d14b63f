VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO gatelabs__fa16_1
    CLASS CORE  ;
    FOREIGN gatelabs__fa16_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.360 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.555 0.255 3.725 0.585 ;
                RECT 4.035 2.135 4.205 2.465 ;
                RECT 0.915 1.195 1.085 1.525 ;
                RECT 2.835 1.195 3.005 1.525 ;
                RECT 3.555 0.255 3.725 0.595 ;
                RECT 2.835 1.105 3.005 1.445 ;
                RECT 2.835 1.275 3.005 1.955 ;
                RECT 2.835 1.785 3.245 1.955 ;
                RECT 3.075 1.785 3.245 2.295 ;
                RECT 3.075 2.125 3.485 2.295 ;
                RECT 3.315 2.125 3.485 2.465 ;
                RECT 3.315 2.295 4.205 2.465 ;
                RECT 0.915 1.275 1.085 1.615 ;
                RECT 3.555 0.425 3.725 0.595 ;
                RECT 2.835 1.105 3.005 1.275 ;
                RECT 3.075 1.785 3.245 1.955 ;
                RECT 0.915 1.445 1.085 1.615 ;
                RECT 3.195 2.210 3.365 2.380 ;
            LAYER met1 ;
                RECT 3.330 0.440 3.710 0.580 ;
                RECT 3.330 0.440 3.470 0.920 ;
                RECT 3.090 0.780 3.470 0.920 ;
                RECT 3.090 0.780 3.230 1.090 ;
                RECT 2.850 0.950 3.230 1.090 ;
                RECT 2.850 0.950 2.990 1.260 ;
                RECT 0.930 1.800 3.230 1.940 ;
                RECT 0.930 1.460 1.070 1.940 ;
                RECT 3.495 0.395 3.785 0.625 ;
                RECT 2.775 1.075 3.065 1.305 ;
                RECT 3.015 1.755 3.305 1.985 ;
                RECT 0.885 1.385 1.115 1.675 ;
                RECT 3.210 0.865 3.350 1.005 ;
                RECT 2.970 0.865 3.110 1.005 ;
                RECT 3.470 0.440 3.495 0.625 ;
                RECT 0.930 1.675 1.115 1.800 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.595 0.255 2.765 0.585 ;
                RECT 1.395 1.195 1.565 1.525 ;
                RECT 3.315 1.195 3.485 1.525 ;
                RECT 2.115 0.255 2.765 0.425 ;
                RECT 2.115 0.255 2.285 0.595 ;
                RECT 1.395 1.105 1.565 1.445 ;
                RECT 2.115 0.425 2.285 0.595 ;
                RECT 1.395 1.105 1.565 1.275 ;
                RECT 3.315 1.275 3.485 1.445 ;
            LAYER met1 ;
                RECT 1.890 0.440 2.270 0.580 ;
                RECT 1.890 0.440 2.030 0.920 ;
                RECT 1.410 0.780 2.030 0.920 ;
                RECT 1.410 0.780 1.550 1.260 ;
                RECT 1.650 0.780 1.790 1.600 ;
                RECT 1.650 1.460 3.470 1.600 ;
                RECT 3.330 1.290 3.470 1.600 ;
                RECT 2.055 0.395 2.345 0.625 ;
                RECT 1.365 1.045 1.595 1.335 ;
                RECT 3.255 1.245 3.545 1.475 ;
                RECT 1.550 1.325 1.695 1.470 ;
                RECT 2.030 0.440 2.055 0.625 ;
                RECT 1.410 0.920 1.595 1.045 ;
                RECT 1.550 0.780 1.650 1.260 ;
                RECT 1.595 1.045 1.650 1.335 ;
                RECT 1.550 1.260 1.650 1.325 ;
        END
    END B
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.515 0.255 4.685 0.585 ;
                RECT 4.995 2.135 5.165 2.465 ;
                RECT 5.955 2.135 6.125 2.465 ;
                RECT 5.235 1.195 5.405 1.525 ;
                RECT 6.675 1.195 6.845 1.525 ;
                RECT 4.515 0.255 4.685 0.595 ;
                RECT 6.195 0.595 6.365 0.935 ;
                RECT 6.195 0.595 7.085 0.765 ;
                RECT 6.915 0.595 7.085 1.445 ;
                RECT 6.675 1.275 7.085 1.445 ;
                RECT 5.235 1.105 5.405 1.445 ;
                RECT 5.235 1.275 5.405 2.295 ;
                RECT 5.235 2.125 5.885 2.295 ;
                RECT 5.715 2.125 5.885 2.465 ;
                RECT 5.715 2.295 6.125 2.465 ;
                RECT 4.995 2.295 5.885 2.465 ;
                RECT 4.515 0.425 4.685 0.595 ;
                RECT 6.195 0.765 6.365 0.935 ;
                RECT 5.235 1.105 5.405 1.275 ;
                RECT 5.165 2.135 5.235 2.295 ;
                RECT 5.885 2.135 5.955 2.295 ;
                RECT 5.885 2.135 5.955 2.465 ;
                RECT 6.845 1.195 6.915 1.445 ;
            LAYER met1 ;
                RECT 4.530 0.440 4.670 0.920 ;
                RECT 4.530 0.780 6.350 0.920 ;
                RECT 5.250 0.780 5.390 1.260 ;
                RECT 4.455 0.395 4.745 0.625 ;
                RECT 6.135 0.735 6.425 0.965 ;
                RECT 5.205 1.045 5.435 1.335 ;
                RECT 5.205 0.920 5.435 1.045 ;
        END
    END CIN
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.035 0.255 4.205 0.585 ;
                RECT 4.515 2.135 4.685 2.465 ;
                RECT 4.035 0.255 4.205 0.595 ;
                RECT 4.515 2.125 4.685 2.465 ;
                RECT 4.035 0.425 4.205 0.595 ;
                RECT 4.515 2.125 4.685 2.295 ;
            LAYER met1 ;
                RECT 4.050 0.440 4.190 0.920 ;
                RECT 3.810 0.780 4.190 0.920 ;
                RECT 3.810 0.780 3.950 1.600 ;
                RECT 3.810 1.460 4.190 1.600 ;
                RECT 4.050 1.460 4.190 2.280 ;
                RECT 4.050 2.140 4.670 2.280 ;
                RECT 3.975 0.395 4.265 0.625 ;
                RECT 4.455 2.095 4.745 2.325 ;
        END
    END COUT
    PIN SUM
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.995 0.255 5.165 0.585 ;
                RECT 6.435 2.135 6.605 2.465 ;
                RECT 4.995 0.255 5.165 0.595 ;
                RECT 6.435 2.125 6.605 2.465 ;
                RECT 4.995 0.425 5.165 0.595 ;
                RECT 6.435 2.125 6.605 2.295 ;
            LAYER met1 ;
                RECT 5.010 0.440 7.070 0.580 ;
                RECT 6.930 0.440 7.070 2.110 ;
                RECT 6.450 1.970 7.070 2.110 ;
                RECT 6.450 1.970 6.590 2.280 ;
                RECT 4.935 0.395 5.225 0.625 ;
                RECT 6.375 2.095 6.665 2.325 ;
        END
    END SUM
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 7.360 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.000 0.000 7.360 1.015 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 7.550 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 7.360 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.195 0.255 0.365 0.585 ;
            RECT 0.675 0.255 0.845 0.585 ;
            RECT 1.635 0.255 1.805 0.585 ;
            RECT 3.075 0.255 3.245 0.585 ;
            RECT 5.475 0.255 5.645 0.585 ;
            RECT 0.195 2.135 0.365 2.465 ;
            RECT 0.675 2.135 0.845 2.465 ;
            RECT 1.635 2.135 1.805 2.465 ;
            RECT 2.115 2.135 2.285 2.465 ;
            RECT 2.595 2.135 2.765 2.465 ;
            RECT 6.915 2.135 7.085 2.465 ;
            RECT 0.435 1.195 0.605 1.525 ;
            RECT 1.875 1.195 2.045 1.525 ;
            RECT 2.355 1.195 2.525 1.525 ;
            RECT 3.795 1.195 3.965 1.525 ;
            RECT 4.275 1.195 4.445 1.525 ;
            RECT 4.755 1.195 4.925 1.525 ;
            RECT 6.195 1.195 6.365 1.525 ;
            RECT 0.000 -0.085 7.360 0.085 ;
            RECT 0.000 2.635 7.360 2.805 ;
            RECT 0.675 0.255 0.845 0.765 ;
            RECT 0.675 0.595 1.325 0.765 ;
            RECT 1.155 0.595 1.325 0.935 ;
            RECT 1.155 0.765 2.045 0.935 ;
            RECT 1.875 0.765 2.045 1.445 ;
            RECT 0.675 0.595 0.845 0.935 ;
            RECT 0.195 0.765 0.845 0.935 ;
            RECT 0.195 2.125 0.365 2.465 ;
            RECT 2.595 2.125 2.765 2.465 ;
            RECT 3.555 1.785 4.445 1.955 ;
            RECT 4.275 1.275 4.445 1.955 ;
            RECT 4.275 1.105 4.445 1.445 ;
            RECT 5.715 1.785 6.125 1.955 ;
            RECT 5.715 1.445 5.885 1.955 ;
            RECT 5.715 1.445 6.125 1.615 ;
            RECT 5.955 1.275 6.125 1.615 ;
            RECT 5.955 1.275 6.365 1.445 ;
            RECT 5.955 1.785 7.085 1.955 ;
            RECT 6.915 1.785 7.085 2.465 ;
            RECT 0.195 0.765 0.365 0.935 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 2.595 2.125 2.765 2.295 ;
            RECT 3.555 1.785 3.725 1.955 ;
            RECT 4.275 1.105 4.445 1.275 ;
            RECT 5.955 1.785 6.125 1.955 ;
            RECT 3.075 0.255 3.245 0.935 ;
            RECT 2.355 0.765 3.245 0.935 ;
            RECT 2.355 0.765 2.525 1.445 ;
            RECT 2.355 1.275 2.525 1.955 ;
            RECT 1.635 1.785 2.525 1.955 ;
            RECT 1.635 1.785 1.805 2.125 ;
            RECT 1.395 1.955 1.805 2.125 ;
            RECT 1.395 1.955 1.565 2.465 ;
            RECT 1.395 2.295 1.805 2.465 ;
            RECT 1.155 1.955 1.565 2.125 ;
            RECT 1.155 1.785 1.325 2.125 ;
            RECT 0.195 1.785 1.325 1.955 ;
            RECT 0.195 1.275 0.365 1.955 ;
            RECT 0.195 1.275 0.605 1.445 ;
            RECT 3.075 0.765 3.965 0.935 ;
            RECT 3.795 0.765 3.965 1.445 ;
            RECT 3.795 0.765 4.925 0.935 ;
            RECT 4.755 0.765 4.925 1.445 ;
            RECT 4.755 0.765 5.645 0.935 ;
            RECT 5.475 0.595 5.645 0.935 ;
            RECT 5.475 0.595 5.885 0.765 ;
            RECT 5.715 0.255 5.885 0.765 ;
            RECT 5.475 0.255 5.885 0.425 ;
            RECT 0.195 -0.085 0.365 0.425 ;
            RECT 0.195 -0.085 1.805 0.085 ;
            RECT 1.635 -0.085 1.805 0.425 ;
            RECT 0.675 2.295 0.845 2.805 ;
            RECT 0.675 2.635 2.285 2.805 ;
            RECT 2.115 2.295 2.285 2.805 ;
            RECT 1.515 2.045 1.685 2.215 ;
            RECT 5.835 1.360 6.005 1.530 ;
            RECT 1.515 1.870 1.685 2.040 ;
            RECT 1.275 1.870 1.445 2.040 ;
            RECT 5.595 0.680 5.765 0.850 ;
            RECT 5.475 0.585 5.645 0.595 ;
            RECT 5.645 0.255 5.715 0.585 ;
            RECT 5.595 0.585 5.645 0.680 ;
            RECT 1.635 2.125 1.805 2.135 ;
            RECT 1.565 2.135 1.635 2.465 ;
            RECT 1.635 2.040 1.685 2.135 ;
            RECT 0.365 1.275 0.435 1.525 ;
            RECT 6.125 1.445 6.195 1.525 ;
            RECT 6.125 1.275 6.195 1.525 ;
            RECT 1.515 2.215 1.685 2.295 ;
            RECT 1.445 1.870 1.515 2.040 ;
            RECT 1.565 2.040 1.635 2.135 ;
            RECT 5.645 0.585 5.715 0.595 ;
            RECT 5.645 0.585 5.715 0.680 ;
        LAYER met1 ;
            RECT 0.210 0.780 0.350 2.280 ;
            RECT 0.210 2.140 2.750 2.280 ;
            RECT 2.610 2.140 3.710 2.280 ;
            RECT 3.570 1.800 3.710 2.280 ;
            RECT 4.290 1.120 4.910 1.260 ;
            RECT 4.770 1.120 4.910 1.940 ;
            RECT 4.770 1.800 5.150 1.940 ;
            RECT 5.010 1.800 5.150 2.110 ;
            RECT 5.010 1.970 6.110 2.110 ;
            RECT 5.970 1.800 6.110 2.110 ;
            RECT 0.165 0.705 0.395 0.995 ;
            RECT 0.135 2.095 0.425 2.325 ;
            RECT 2.535 2.095 2.825 2.325 ;
            RECT 3.495 1.755 3.785 1.985 ;
            RECT 4.215 1.075 4.505 1.305 ;
            RECT 5.925 1.725 6.155 2.015 ;
            RECT 4.890 1.885 5.030 2.025 ;
        LAYER mcon ;
            RECT 3.555 0.425 3.725 0.595 ;
            RECT 2.835 1.105 3.005 1.275 ;
            RECT 3.075 1.785 3.245 1.955 ;
            RECT 0.915 1.445 1.085 1.615 ;
            RECT 0.195 0.765 0.365 0.935 ;
            RECT 0.195 2.125 0.365 2.295 ;
            RECT 2.595 2.125 2.765 2.295 ;
            RECT 3.555 1.785 3.725 1.955 ;
            RECT 4.275 1.105 4.445 1.275 ;
            RECT 5.955 1.785 6.125 1.955 ;
            RECT 4.035 0.425 4.205 0.595 ;
            RECT 4.515 2.125 4.685 2.295 ;
            RECT 4.515 0.425 4.685 0.595 ;
            RECT 6.195 0.765 6.365 0.935 ;
            RECT 5.235 1.105 5.405 1.275 ;
            RECT 2.115 0.425 2.285 0.595 ;
            RECT 1.395 1.105 1.565 1.275 ;
            RECT 3.315 1.275 3.485 1.445 ;
            RECT 4.995 0.425 5.165 0.595 ;
            RECT 6.435 2.125 6.605 2.295 ;
    END
END gatelabs__fa16_1
END LIBRARY

