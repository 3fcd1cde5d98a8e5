VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by tekmatchcell.views.lef from the drawing of nswitch
MACRO nswitch
  CLASS BLOCK ;
  FOREIGN nswitch ;
  ORIGIN 0 0 ;
  SIZE 15.800 BY 17.165 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.330 6.050 4.590 12.595 ;
        RECT 5.190 6.050 5.450 12.595 ;
        RECT 6.050 6.050 6.310 12.595 ;
        RECT 6.910 6.050 7.170 12.595 ;
      LAYER met2 ;
        RECT 3.440 12.285 8.060 12.585 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.470 5.540 3.730 10.660 ;
        RECT 3.900 5.540 4.160 10.660 ;
        RECT 4.760 5.540 5.020 10.660 ;
        RECT 5.620 5.540 5.880 10.660 ;
        RECT 6.480 5.540 6.740 10.660 ;
        RECT 7.340 5.540 7.600 10.660 ;
        RECT 7.770 5.540 8.030 10.660 ;
      LAYER met2 ;
        RECT 3.440 5.550 8.060 5.850 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.655 1.415 12.915 4.015 ;
      LAYER met2 ;
        RECT 12.625 1.425 14.345 1.725 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.055 0.915 14.315 4.015 ;
      LAYER met2 ;
        RECT 12.625 0.925 14.345 1.225 ;
    END
  END b
  PIN vdnw
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.485 3.500 1.775 14.445 ;
        RECT 1.485 3.500 10.015 3.790 ;
        RECT 1.485 14.155 10.015 14.445 ;
        RECT 9.725 3.500 10.015 14.445 ;
    END
  END vdnw
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 0.415 17.040 ;
        RECT 0.125 0.125 15.675 0.415 ;
        RECT 0.125 16.750 15.675 17.040 ;
        RECT 15.385 0.125 15.675 17.040 ;
    END
  END vss
  OBS
      LAYER li1 ;
        RECT 0.185 0.185 0.355 16.980 ;
        RECT 0.185 0.185 15.615 0.355 ;
        RECT 0.185 16.810 15.615 16.980 ;
        RECT 1.545 3.560 1.715 14.385 ;
        RECT 1.545 3.560 9.955 3.730 ;
        RECT 1.545 14.215 9.955 14.385 ;
        RECT 2.805 4.820 2.975 13.125 ;
        RECT 2.805 4.820 8.695 4.990 ;
        RECT 2.805 5.370 3.815 5.700 ;
        RECT 2.805 12.955 8.695 13.125 ;
        RECT 3.515 5.980 3.685 10.730 ;
        RECT 3.730 5.370 3.900 5.700 ;
        RECT 3.945 5.980 4.115 10.730 ;
        RECT 4.295 11.185 7.205 11.355 ;
        RECT 4.375 5.980 4.545 10.730 ;
        RECT 4.805 5.980 4.975 10.730 ;
        RECT 5.235 5.980 5.405 10.730 ;
        RECT 5.665 5.980 5.835 10.730 ;
        RECT 6.095 5.980 6.265 10.730 ;
        RECT 6.525 5.980 6.695 10.730 ;
        RECT 6.955 5.980 7.125 10.730 ;
        RECT 7.385 5.980 7.555 10.730 ;
        RECT 7.600 5.370 7.770 5.700 ;
        RECT 7.685 5.370 8.695 5.700 ;
        RECT 7.815 5.980 7.985 10.730 ;
        RECT 8.525 4.820 8.695 13.125 ;
        RECT 9.785 3.560 9.955 14.385 ;
        RECT 12.285 1.890 13.285 4.050 ;
        RECT 12.285 13.890 13.285 16.050 ;
        RECT 13.685 1.890 14.685 4.050 ;
        RECT 13.685 13.890 14.685 16.050 ;
        RECT 15.445 0.185 15.615 16.980 ;
      LAYER met1 ;
        RECT 2.745 4.760 3.035 13.185 ;
        RECT 2.745 4.760 8.755 5.050 ;
        RECT 2.745 12.895 8.755 13.185 ;
        RECT 4.760 11.125 5.020 12.095 ;
        RECT 5.620 11.125 5.880 12.095 ;
        RECT 6.480 11.125 6.740 12.095 ;
        RECT 8.465 4.760 8.755 13.185 ;
        RECT 8.480 8.810 8.740 9.130 ;
        RECT 12.640 1.925 12.930 4.015 ;
        RECT 12.640 13.925 12.930 16.015 ;
        RECT 12.655 11.775 12.915 13.925 ;
        RECT 14.040 1.925 14.330 4.015 ;
        RECT 14.040 13.925 14.330 16.015 ;
        RECT 14.055 8.810 14.315 13.925 ;
      LAYER met2 ;
        RECT 3.440 11.785 12.945 12.085 ;
        RECT 8.450 8.820 14.345 9.120 ;
  END
END nswitch

END LIBRARY
