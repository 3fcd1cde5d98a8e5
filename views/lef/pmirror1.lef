VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by tekmatchcell.views.lef from the drawing of pmirror1
MACRO pmirror1
  CLASS BLOCK ;
  FOREIGN pmirror1 ;
  ORIGIN 0 0 ;
  SIZE 35.170 BY 21.095 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.525 1.325 7.785 20.325 ;
        RECT 10.835 18.855 11.095 19.825 ;
        RECT 17.455 18.855 17.715 19.825 ;
        RECT 24.075 18.855 24.335 19.825 ;
        RECT 27.385 1.325 27.645 20.325 ;
      LAYER met2 ;
        RECT 0.875 19.515 34.295 19.815 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.145 1.325 14.405 20.325 ;
        RECT 20.765 1.325 21.025 20.325 ;
      LAYER met2 ;
        RECT 0.875 20.015 34.295 20.315 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 0.470 20.915 ;
        RECT 0.180 0.180 34.990 0.470 ;
        RECT 0.180 0.810 0.470 1.185 ;
        RECT 0.180 0.810 34.990 1.185 ;
        RECT 0.180 20.625 34.990 20.915 ;
        RECT 0.905 0.810 1.165 18.535 ;
        RECT 4.215 0.810 4.475 18.535 ;
        RECT 10.835 0.810 11.095 18.535 ;
        RECT 17.455 0.810 17.715 18.535 ;
        RECT 24.075 0.810 24.335 18.535 ;
        RECT 30.695 0.810 30.955 18.535 ;
        RECT 34.005 0.810 34.265 18.535 ;
        RECT 34.700 0.180 34.990 20.915 ;
    END
  END vdd
  OBS
      LAYER li1 ;
        RECT 0.240 0.240 0.410 20.855 ;
        RECT 0.240 0.240 34.930 0.410 ;
        RECT 0.240 20.685 34.930 20.855 ;
        RECT 0.950 1.265 1.120 18.595 ;
        RECT 2.605 0.790 2.775 1.120 ;
        RECT 4.260 1.265 4.430 18.595 ;
        RECT 7.490 18.915 27.680 19.085 ;
        RECT 7.570 1.265 7.740 18.595 ;
        RECT 10.880 1.265 11.050 18.595 ;
        RECT 14.190 1.265 14.360 18.595 ;
        RECT 17.500 1.265 17.670 18.595 ;
        RECT 20.810 1.265 20.980 18.595 ;
        RECT 24.120 1.265 24.290 18.595 ;
        RECT 27.430 1.265 27.600 18.595 ;
        RECT 30.740 1.265 30.910 18.595 ;
        RECT 32.395 0.790 32.565 1.120 ;
        RECT 34.050 1.265 34.220 18.595 ;
        RECT 34.760 0.240 34.930 20.855 ;
  END
END pmirror1

END LIBRARY
