VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by tekmatchcell.views.lef from the drawing of pairblock
MACRO pairblock
  CLASS BLOCK ;
  FOREIGN pairblock ;
  ORIGIN 0 0 ;
  SIZE 22.520 BY 10.185 ;
  PIN in_left
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.410 5.250 2.670 6.720 ;
        RECT 7.090 5.250 7.350 6.720 ;
      LAYER met2 ;
        RECT 0.820 5.910 8.940 6.210 ;
        RECT 0.820 5.910 8.940 6.210 ;
    END
  END in_left
  PIN in_right
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.970 5.250 4.230 6.720 ;
        RECT 5.530 5.250 5.790 6.720 ;
      LAYER met2 ;
        RECT 0.820 6.410 8.940 6.710 ;
        RECT 0.820 6.410 8.940 6.710 ;
    END
  END in_right
  PIN out_left
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.970 2.965 4.230 4.985 ;
        RECT 5.530 2.965 5.790 4.985 ;
      LAYER met2 ;
        RECT 0.820 3.475 8.940 3.775 ;
        RECT 0.820 3.475 8.940 3.775 ;
    END
  END out_left
  PIN out_right
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.410 2.965 2.670 4.985 ;
        RECT 7.090 2.965 7.350 4.985 ;
      LAYER met2 ;
        RECT 0.820 2.975 8.940 3.275 ;
        RECT 0.820 2.975 8.940 3.275 ;
    END
  END out_right
  PIN ref_left
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.170 5.250 15.430 6.720 ;
        RECT 19.850 5.250 20.110 6.720 ;
      LAYER met2 ;
        RECT 13.580 5.910 21.700 6.210 ;
        RECT 13.580 5.910 21.700 6.210 ;
    END
  END ref_left
  PIN ref_right
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 16.730 5.250 16.990 6.720 ;
        RECT 18.290 5.250 18.550 6.720 ;
      LAYER met2 ;
        RECT 13.580 6.410 21.700 6.710 ;
        RECT 13.580 6.410 21.700 6.710 ;
    END
  END ref_right
  PIN refout_left
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 16.730 2.965 16.990 4.985 ;
        RECT 18.290 2.965 18.550 4.985 ;
      LAYER met2 ;
        RECT 13.580 3.475 21.700 3.775 ;
        RECT 13.580 3.475 21.700 3.775 ;
    END
  END refout_left
  PIN refout_right
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.170 2.965 15.430 4.985 ;
        RECT 19.850 2.965 20.110 4.985 ;
      LAYER met2 ;
        RECT 13.580 2.975 21.700 3.275 ;
        RECT 13.580 2.975 21.700 3.275 ;
    END
  END refout_right
  PIN tail
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.850 3.975 1.110 7.220 ;
        RECT 1.630 3.975 1.890 7.220 ;
        RECT 3.190 3.975 3.450 7.220 ;
        RECT 4.750 3.975 5.010 7.220 ;
        RECT 6.310 3.975 6.570 7.220 ;
        RECT 7.870 3.975 8.130 7.220 ;
        RECT 8.650 3.975 8.910 7.220 ;
        RECT 13.610 3.975 13.870 7.220 ;
        RECT 14.390 3.975 14.650 7.220 ;
        RECT 15.950 3.975 16.210 7.220 ;
        RECT 17.510 3.975 17.770 7.220 ;
        RECT 19.070 3.975 19.330 7.220 ;
        RECT 20.630 3.975 20.890 7.220 ;
        RECT 21.410 3.975 21.670 7.220 ;
      LAYER met2 ;
        RECT 0.820 6.910 8.940 7.210 ;
        RECT 4.695 6.875 5.065 7.245 ;
        RECT 13.580 6.910 21.700 7.210 ;
        RECT 17.455 6.875 17.825 7.245 ;
      LAYER met3 ;
        RECT 4.630 6.810 5.130 7.310 ;
        RECT 4.630 6.810 5.130 10.185 ;
        RECT 4.630 9.685 17.890 10.185 ;
        RECT 4.630 9.685 17.890 10.185 ;
        RECT 17.390 6.810 17.890 7.310 ;
        RECT 17.390 6.810 17.890 10.185 ;
    END
  END tail
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 2.375 0.415 7.810 ;
        RECT 0.125 2.375 9.635 2.665 ;
        RECT 0.125 7.520 9.635 7.810 ;
        RECT 4.720 2.360 5.040 2.680 ;
        RECT 9.345 2.375 9.635 7.810 ;
        RECT 12.885 2.375 13.175 7.810 ;
        RECT 12.885 2.375 22.395 2.665 ;
        RECT 12.885 7.520 22.395 7.810 ;
        RECT 17.480 2.360 17.800 2.680 ;
        RECT 22.105 2.375 22.395 7.810 ;
      LAYER met2 ;
        RECT 4.695 2.335 5.065 2.705 ;
        RECT 4.720 2.360 5.040 2.680 ;
        RECT 17.455 2.335 17.825 2.705 ;
        RECT 17.480 2.360 17.800 2.680 ;
      LAYER met3 ;
        RECT 4.630 0.000 5.130 2.770 ;
        RECT 4.630 0.000 17.890 0.500 ;
        RECT 4.630 0.000 17.890 0.500 ;
        RECT 4.630 2.270 5.130 2.770 ;
        RECT 17.390 0.000 17.890 2.770 ;
        RECT 17.390 2.270 17.890 2.770 ;
    END
  END vss
  OBS
      LAYER li1 ;
        RECT 0.185 2.435 0.355 7.750 ;
        RECT 0.185 2.435 9.575 2.605 ;
        RECT 0.185 3.475 1.370 3.805 ;
        RECT 0.185 7.580 9.575 7.750 ;
        RECT 0.895 3.975 1.065 4.985 ;
        RECT 1.285 3.475 1.455 3.805 ;
        RECT 1.675 3.975 1.845 4.985 ;
        RECT 2.375 5.310 2.705 5.480 ;
        RECT 2.455 3.975 2.625 4.985 ;
        RECT 3.235 3.975 3.405 4.985 ;
        RECT 3.935 5.310 4.265 5.480 ;
        RECT 4.015 3.975 4.185 4.985 ;
        RECT 4.795 3.975 4.965 4.985 ;
        RECT 5.495 5.310 5.825 5.480 ;
        RECT 5.575 3.975 5.745 4.985 ;
        RECT 6.355 3.975 6.525 4.985 ;
        RECT 7.055 5.310 7.385 5.480 ;
        RECT 7.135 3.975 7.305 4.985 ;
        RECT 7.915 3.975 8.085 4.985 ;
        RECT 8.305 3.475 8.475 3.805 ;
        RECT 8.390 3.475 9.575 3.805 ;
        RECT 8.695 3.975 8.865 4.985 ;
        RECT 9.405 2.435 9.575 7.750 ;
        RECT 12.945 2.435 13.115 7.750 ;
        RECT 12.945 2.435 22.335 2.605 ;
        RECT 12.945 3.475 14.130 3.805 ;
        RECT 12.945 7.580 22.335 7.750 ;
        RECT 13.655 3.975 13.825 4.985 ;
        RECT 14.045 3.475 14.215 3.805 ;
        RECT 14.435 3.975 14.605 4.985 ;
        RECT 15.135 5.310 15.465 5.480 ;
        RECT 15.215 3.975 15.385 4.985 ;
        RECT 15.995 3.975 16.165 4.985 ;
        RECT 16.695 5.310 17.025 5.480 ;
        RECT 16.775 3.975 16.945 4.985 ;
        RECT 17.555 3.975 17.725 4.985 ;
        RECT 18.255 5.310 18.585 5.480 ;
        RECT 18.335 3.975 18.505 4.985 ;
        RECT 19.115 3.975 19.285 4.985 ;
        RECT 19.815 5.310 20.145 5.480 ;
        RECT 19.895 3.975 20.065 4.985 ;
        RECT 20.675 3.975 20.845 4.985 ;
        RECT 21.065 3.475 21.235 3.805 ;
        RECT 21.150 3.475 22.335 3.805 ;
        RECT 21.455 3.975 21.625 4.985 ;
        RECT 22.165 2.435 22.335 7.750 ;
  END
END pairblock

END LIBRARY
