VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by tekmatchcell.views.lef from the drawing of nmirror3
MACRO nmirror3
  CLASS BLOCK ;
  FOREIGN nmirror3 ;
  ORIGIN 0 0 ;
  SIZE 82.420 BY 6.775 ;
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.260 4.590 14.520 5.560 ;
        RECT 18.730 1.185 18.990 6.060 ;
        RECT 23.200 4.590 23.460 5.560 ;
        RECT 32.140 4.590 32.400 5.560 ;
        RECT 41.080 4.590 41.340 5.560 ;
        RECT 50.020 4.590 50.280 5.560 ;
        RECT 58.960 4.590 59.220 5.560 ;
        RECT 63.430 1.185 63.690 6.060 ;
        RECT 67.900 4.590 68.160 5.560 ;
      LAYER met2 ;
        RECT 0.820 5.250 81.600 5.550 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.790 1.185 10.050 6.060 ;
        RECT 27.670 1.185 27.930 6.060 ;
        RECT 36.610 1.185 36.870 6.060 ;
        RECT 45.550 1.185 45.810 6.060 ;
        RECT 54.490 1.185 54.750 6.060 ;
        RECT 72.370 1.185 72.630 6.060 ;
      LAYER met2 ;
        RECT 0.820 5.750 81.600 6.050 ;
    END
  END out
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 0.415 6.650 ;
        RECT 0.125 0.125 82.295 0.415 ;
        RECT 0.125 0.745 0.415 1.045 ;
        RECT 0.125 0.745 82.295 1.045 ;
        RECT 0.125 6.360 82.295 6.650 ;
        RECT 0.850 0.745 1.110 4.355 ;
        RECT 5.320 0.745 5.580 4.355 ;
        RECT 14.260 0.745 14.520 4.355 ;
        RECT 23.200 0.745 23.460 4.355 ;
        RECT 32.140 0.745 32.400 4.355 ;
        RECT 41.080 0.745 41.340 4.355 ;
        RECT 50.020 0.745 50.280 4.355 ;
        RECT 58.960 0.745 59.220 4.355 ;
        RECT 67.900 0.745 68.160 4.355 ;
        RECT 76.840 0.745 77.100 4.355 ;
        RECT 81.310 0.745 81.570 4.355 ;
        RECT 82.005 0.125 82.295 6.650 ;
    END
  END vss
  OBS
      LAYER li1 ;
        RECT 0.185 0.185 0.355 6.590 ;
        RECT 0.185 0.185 82.235 0.355 ;
        RECT 0.185 6.420 82.235 6.590 ;
        RECT 0.895 1.245 1.065 4.295 ;
        RECT 3.130 0.735 3.300 1.065 ;
        RECT 5.365 1.245 5.535 4.295 ;
        RECT 9.755 4.650 72.665 4.820 ;
        RECT 9.835 1.245 10.005 4.295 ;
        RECT 14.305 1.245 14.475 4.295 ;
        RECT 18.775 1.245 18.945 4.295 ;
        RECT 23.245 1.245 23.415 4.295 ;
        RECT 27.715 1.245 27.885 4.295 ;
        RECT 32.185 1.245 32.355 4.295 ;
        RECT 36.655 1.245 36.825 4.295 ;
        RECT 41.125 1.245 41.295 4.295 ;
        RECT 45.595 1.245 45.765 4.295 ;
        RECT 50.065 1.245 50.235 4.295 ;
        RECT 54.535 1.245 54.705 4.295 ;
        RECT 59.005 1.245 59.175 4.295 ;
        RECT 63.475 1.245 63.645 4.295 ;
        RECT 67.945 1.245 68.115 4.295 ;
        RECT 72.415 1.245 72.585 4.295 ;
        RECT 76.885 1.245 77.055 4.295 ;
        RECT 79.120 0.735 79.290 1.065 ;
        RECT 81.355 1.245 81.525 4.295 ;
        RECT 82.065 0.185 82.235 6.590 ;
  END
END nmirror3

END LIBRARY
