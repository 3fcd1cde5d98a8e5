VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by tekmatchcell.views.lef from the drawing of pdiffpair
MACRO pdiffpair
  CLASS BLOCK ;
  FOREIGN pdiffpair ;
  ORIGIN 0 0 ;
  SIZE 14.870 BY 9.595 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.465 6.855 3.725 8.325 ;
        RECT 11.145 6.855 11.405 8.325 ;
      LAYER met2 ;
        RECT 0.875 7.515 13.995 7.815 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.025 6.855 6.285 8.325 ;
        RECT 8.585 6.855 8.845 8.325 ;
      LAYER met2 ;
        RECT 0.875 8.015 13.995 8.315 ;
    END
  END inn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.025 0.770 6.285 6.390 ;
        RECT 8.585 0.770 8.845 6.390 ;
      LAYER met2 ;
        RECT 0.875 1.280 13.995 1.580 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.465 0.770 3.725 6.390 ;
        RECT 11.145 0.770 11.405 6.390 ;
      LAYER met2 ;
        RECT 0.875 0.780 13.995 1.080 ;
    END
  END outn
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.905 1.780 1.165 8.825 ;
        RECT 2.185 1.780 2.445 8.825 ;
        RECT 4.745 1.780 5.005 8.825 ;
        RECT 7.305 1.780 7.565 8.825 ;
        RECT 9.865 1.780 10.125 8.825 ;
        RECT 12.425 1.780 12.685 8.825 ;
        RECT 13.705 1.780 13.965 8.825 ;
      LAYER met2 ;
        RECT 0.875 8.515 13.995 8.815 ;
    END
  END tail
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 0.470 9.415 ;
        RECT 0.180 0.180 14.690 0.470 ;
        RECT 0.180 9.125 14.690 9.415 ;
        RECT 14.400 0.180 14.690 9.415 ;
    END
  END vdd
  OBS
      LAYER li1 ;
        RECT 0.240 0.240 0.410 9.355 ;
        RECT 0.240 0.240 14.630 0.410 ;
        RECT 0.240 1.100 1.675 1.430 ;
        RECT 0.240 9.185 14.630 9.355 ;
        RECT 0.950 1.710 1.120 6.460 ;
        RECT 1.590 1.100 1.760 1.430 ;
        RECT 2.230 1.710 2.400 6.460 ;
        RECT 3.430 6.915 3.760 7.085 ;
        RECT 3.510 1.710 3.680 6.460 ;
        RECT 4.790 1.710 4.960 6.460 ;
        RECT 5.990 6.915 6.320 7.085 ;
        RECT 6.070 1.710 6.240 6.460 ;
        RECT 7.350 1.710 7.520 6.460 ;
        RECT 8.550 6.915 8.880 7.085 ;
        RECT 8.630 1.710 8.800 6.460 ;
        RECT 9.910 1.710 10.080 6.460 ;
        RECT 11.110 6.915 11.440 7.085 ;
        RECT 11.190 1.710 11.360 6.460 ;
        RECT 12.470 1.710 12.640 6.460 ;
        RECT 13.110 1.100 13.280 1.430 ;
        RECT 13.195 1.100 14.630 1.430 ;
        RECT 13.750 1.710 13.920 6.460 ;
        RECT 14.460 0.240 14.630 9.355 ;
  END
END pdiffpair

END LIBRARY
