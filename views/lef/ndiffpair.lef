VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by tekmatchcell.views.lef from the drawing of ndiffpair
MACRO ndiffpair
  CLASS BLOCK ;
  FOREIGN ndiffpair ;
  ORIGIN 0 0 ;
  SIZE 42.260 BY 7.155 ;
  PIN inp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.910 4.470 9.170 5.940 ;
        RECT 33.090 4.470 33.350 5.940 ;
      LAYER met2 ;
        RECT 0.820 5.130 41.440 5.430 ;
    END
  END inp
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 16.970 4.470 17.230 5.940 ;
        RECT 25.030 4.470 25.290 5.940 ;
      LAYER met2 ;
        RECT 0.820 5.630 41.440 5.930 ;
    END
  END inn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 16.970 0.715 17.230 4.175 ;
        RECT 25.030 0.715 25.290 4.175 ;
      LAYER met2 ;
        RECT 0.820 1.225 41.440 1.525 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.910 0.715 9.170 4.175 ;
        RECT 33.090 0.715 33.350 4.175 ;
      LAYER met2 ;
        RECT 0.820 0.725 41.440 1.025 ;
    END
  END outn
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.850 1.725 1.110 6.440 ;
        RECT 4.880 1.725 5.140 6.440 ;
        RECT 12.940 1.725 13.200 6.440 ;
        RECT 21.000 1.725 21.260 6.440 ;
        RECT 29.060 1.725 29.320 6.440 ;
        RECT 37.120 1.725 37.380 6.440 ;
        RECT 41.150 1.725 41.410 6.440 ;
      LAYER met2 ;
        RECT 0.820 6.130 41.440 6.430 ;
    END
  END tail
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 0.415 7.030 ;
        RECT 0.125 0.125 42.135 0.415 ;
        RECT 0.125 6.740 42.135 7.030 ;
        RECT 41.845 0.125 42.135 7.030 ;
    END
  END vss
  OBS
      LAYER li1 ;
        RECT 0.185 0.185 0.355 6.970 ;
        RECT 0.185 0.185 42.075 0.355 ;
        RECT 0.185 1.215 2.995 1.545 ;
        RECT 0.185 6.800 42.075 6.970 ;
        RECT 0.895 1.765 1.065 4.135 ;
        RECT 2.910 1.215 3.080 1.545 ;
        RECT 4.925 1.765 5.095 4.135 ;
        RECT 8.875 4.530 9.205 4.700 ;
        RECT 8.955 1.765 9.125 4.135 ;
        RECT 12.985 1.765 13.155 4.135 ;
        RECT 16.935 4.530 17.265 4.700 ;
        RECT 17.015 1.765 17.185 4.135 ;
        RECT 21.045 1.765 21.215 4.135 ;
        RECT 24.995 4.530 25.325 4.700 ;
        RECT 25.075 1.765 25.245 4.135 ;
        RECT 29.105 1.765 29.275 4.135 ;
        RECT 33.055 4.530 33.385 4.700 ;
        RECT 33.135 1.765 33.305 4.135 ;
        RECT 37.165 1.765 37.335 4.135 ;
        RECT 39.180 1.215 39.350 1.545 ;
        RECT 39.265 1.215 42.075 1.545 ;
        RECT 41.195 1.765 41.365 4.135 ;
        RECT 41.905 0.185 42.075 6.970 ;
  END
END ndiffpair

END LIBRARY
