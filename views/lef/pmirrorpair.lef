VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by tekmatchcell.views.lef from the drawing of pmirrorpair
MACRO pmirrorpair
  CLASS BLOCK ;
  FOREIGN pmirrorpair ;
  ORIGIN 0 0 ;
  SIZE 9.090 BY 20.970 ;
  PIN in_a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.015 1.985 2.275 4.455 ;
        RECT 2.015 5.920 2.275 8.390 ;
        RECT 2.015 9.855 2.275 12.325 ;
        RECT 2.465 1.350 2.725 4.455 ;
        RECT 3.695 1.985 3.955 4.455 ;
        RECT 3.695 13.790 3.955 16.260 ;
        RECT 5.135 5.920 5.395 8.390 ;
        RECT 5.135 17.725 5.395 20.195 ;
        RECT 6.365 17.090 6.625 20.195 ;
        RECT 6.815 9.855 7.075 12.325 ;
        RECT 6.815 13.790 7.075 16.260 ;
        RECT 6.815 17.725 7.075 20.195 ;
      LAYER met2 ;
        RECT 0.875 2.645 8.215 2.945 ;
        RECT 0.875 6.580 8.215 6.880 ;
        RECT 0.875 10.515 8.215 10.815 ;
        RECT 0.875 14.450 8.215 14.750 ;
        RECT 0.875 18.385 8.215 18.685 ;
      LAYER met3 ;
        RECT 1.215 2.630 1.545 18.700 ;
    END
  END in_a
  PIN out_a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.465 5.285 2.725 8.390 ;
        RECT 2.465 9.220 2.725 12.325 ;
        RECT 3.245 1.350 3.505 4.455 ;
        RECT 3.245 13.155 3.505 16.260 ;
        RECT 5.585 5.285 5.845 8.390 ;
        RECT 5.585 17.090 5.845 20.195 ;
        RECT 6.365 9.220 6.625 12.325 ;
        RECT 6.365 13.155 6.625 16.260 ;
      LAYER met2 ;
        RECT 0.875 3.645 8.215 3.945 ;
        RECT 0.875 7.580 8.215 7.880 ;
        RECT 0.875 11.515 8.215 11.815 ;
        RECT 0.875 15.450 8.215 15.750 ;
        RECT 0.875 19.385 8.215 19.685 ;
      LAYER met3 ;
        RECT 1.865 3.630 2.195 19.700 ;
    END
  END out_a
  PIN in_b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.015 13.790 2.275 16.260 ;
        RECT 2.015 17.725 2.275 20.195 ;
        RECT 2.465 17.090 2.725 20.195 ;
        RECT 3.695 5.920 3.955 8.390 ;
        RECT 3.695 9.855 3.955 12.325 ;
        RECT 3.695 17.725 3.955 20.195 ;
        RECT 5.135 1.985 5.395 4.455 ;
        RECT 5.135 9.855 5.395 12.325 ;
        RECT 5.135 13.790 5.395 16.260 ;
        RECT 6.365 1.350 6.625 4.455 ;
        RECT 6.815 1.985 7.075 4.455 ;
        RECT 6.815 5.920 7.075 8.390 ;
      LAYER met2 ;
        RECT 0.875 3.145 8.215 3.445 ;
        RECT 0.875 7.080 8.215 7.380 ;
        RECT 0.875 11.015 8.215 11.315 ;
        RECT 0.875 14.950 8.215 15.250 ;
        RECT 0.875 18.885 8.215 19.185 ;
      LAYER met3 ;
        RECT 7.545 3.130 7.875 19.200 ;
    END
  END in_b
  PIN out_b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.465 13.155 2.725 16.260 ;
        RECT 3.245 5.285 3.505 8.390 ;
        RECT 3.245 9.220 3.505 12.325 ;
        RECT 3.245 17.090 3.505 20.195 ;
        RECT 5.585 1.350 5.845 4.455 ;
        RECT 5.585 9.220 5.845 12.325 ;
        RECT 5.585 13.155 5.845 16.260 ;
        RECT 6.365 5.285 6.625 8.390 ;
      LAYER met2 ;
        RECT 0.875 4.145 8.215 4.445 ;
        RECT 0.875 8.080 8.215 8.380 ;
        RECT 0.875 12.015 8.215 12.315 ;
        RECT 0.875 15.950 8.215 16.250 ;
        RECT 0.875 19.885 8.215 20.185 ;
      LAYER met3 ;
        RECT 6.895 4.130 7.225 20.200 ;
    END
  END out_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 0.470 20.790 ;
        RECT 0.180 0.180 8.910 0.470 ;
        RECT 0.180 0.810 0.470 1.210 ;
        RECT 0.180 0.810 8.910 1.210 ;
        RECT 0.180 4.745 8.910 5.145 ;
        RECT 0.180 8.680 8.910 9.080 ;
        RECT 0.180 12.615 8.910 13.015 ;
        RECT 0.180 16.550 8.910 16.950 ;
        RECT 0.180 20.500 8.910 20.790 ;
        RECT 0.905 0.810 1.165 1.640 ;
        RECT 0.905 4.745 1.165 5.575 ;
        RECT 0.905 8.680 1.165 9.510 ;
        RECT 0.905 12.615 1.165 13.445 ;
        RECT 0.905 16.550 1.165 17.380 ;
        RECT 1.685 0.810 1.945 1.640 ;
        RECT 1.685 4.745 1.945 5.575 ;
        RECT 1.685 8.680 1.945 9.510 ;
        RECT 1.685 12.615 1.945 13.445 ;
        RECT 1.685 16.550 1.945 17.380 ;
        RECT 4.025 0.810 4.285 1.640 ;
        RECT 4.025 4.745 4.285 5.575 ;
        RECT 4.025 8.680 4.285 9.510 ;
        RECT 4.025 12.615 4.285 13.445 ;
        RECT 4.025 16.550 4.285 17.380 ;
        RECT 4.805 0.810 5.065 1.640 ;
        RECT 4.805 4.745 5.065 5.575 ;
        RECT 4.805 8.680 5.065 9.510 ;
        RECT 4.805 12.615 5.065 13.445 ;
        RECT 4.805 16.550 5.065 17.380 ;
        RECT 7.145 0.810 7.405 1.640 ;
        RECT 7.145 4.745 7.405 5.575 ;
        RECT 7.145 8.680 7.405 9.510 ;
        RECT 7.145 12.615 7.405 13.445 ;
        RECT 7.145 16.550 7.405 17.380 ;
        RECT 7.925 0.810 8.185 1.640 ;
        RECT 7.925 4.745 8.185 5.575 ;
        RECT 7.925 8.680 8.185 9.510 ;
        RECT 7.925 12.615 8.185 13.445 ;
        RECT 7.925 16.550 8.185 17.380 ;
        RECT 8.620 0.180 8.910 20.790 ;
    END
  END vdd
  OBS
      LAYER li1 ;
        RECT 0.240 0.240 0.410 20.730 ;
        RECT 0.240 0.240 8.850 0.410 ;
        RECT 0.240 20.560 8.850 20.730 ;
        RECT 0.950 1.330 1.120 1.660 ;
        RECT 0.950 5.265 1.120 5.595 ;
        RECT 0.950 9.200 1.120 9.530 ;
        RECT 0.950 13.135 1.120 13.465 ;
        RECT 0.950 17.070 1.120 17.400 ;
        RECT 1.340 0.790 1.510 1.120 ;
        RECT 1.340 4.725 1.510 5.055 ;
        RECT 1.340 8.660 1.510 8.990 ;
        RECT 1.340 12.595 1.510 12.925 ;
        RECT 1.340 16.530 1.510 16.860 ;
        RECT 1.730 1.330 1.900 1.660 ;
        RECT 1.730 5.265 1.900 5.595 ;
        RECT 1.730 9.200 1.900 9.530 ;
        RECT 1.730 13.135 1.900 13.465 ;
        RECT 1.730 17.070 1.900 17.400 ;
        RECT 1.980 2.045 2.310 2.215 ;
        RECT 1.980 5.980 2.310 6.150 ;
        RECT 1.980 9.915 2.310 10.085 ;
        RECT 1.980 13.850 2.310 14.020 ;
        RECT 1.980 17.785 2.310 17.955 ;
        RECT 2.510 1.330 2.680 1.660 ;
        RECT 2.510 5.265 2.680 5.595 ;
        RECT 2.510 9.200 2.680 9.530 ;
        RECT 2.510 13.135 2.680 13.465 ;
        RECT 2.510 17.070 2.680 17.400 ;
        RECT 2.900 0.790 3.070 1.120 ;
        RECT 2.900 4.725 3.070 5.055 ;
        RECT 2.900 8.660 3.070 8.990 ;
        RECT 2.900 12.595 3.070 12.925 ;
        RECT 2.900 16.530 3.070 16.860 ;
        RECT 3.290 1.330 3.460 1.660 ;
        RECT 3.290 5.265 3.460 5.595 ;
        RECT 3.290 9.200 3.460 9.530 ;
        RECT 3.290 13.135 3.460 13.465 ;
        RECT 3.290 17.070 3.460 17.400 ;
        RECT 3.660 2.045 3.990 2.215 ;
        RECT 3.660 5.980 3.990 6.150 ;
        RECT 3.660 9.915 3.990 10.085 ;
        RECT 3.660 13.850 3.990 14.020 ;
        RECT 3.660 17.785 3.990 17.955 ;
        RECT 4.070 1.330 4.240 1.660 ;
        RECT 4.070 5.265 4.240 5.595 ;
        RECT 4.070 9.200 4.240 9.530 ;
        RECT 4.070 13.135 4.240 13.465 ;
        RECT 4.070 17.070 4.240 17.400 ;
        RECT 4.460 0.790 4.630 1.120 ;
        RECT 4.460 4.725 4.630 5.055 ;
        RECT 4.460 8.660 4.630 8.990 ;
        RECT 4.460 12.595 4.630 12.925 ;
        RECT 4.460 16.530 4.630 16.860 ;
        RECT 4.850 1.330 5.020 1.660 ;
        RECT 4.850 5.265 5.020 5.595 ;
        RECT 4.850 9.200 5.020 9.530 ;
        RECT 4.850 13.135 5.020 13.465 ;
        RECT 4.850 17.070 5.020 17.400 ;
        RECT 5.100 2.045 5.430 2.215 ;
        RECT 5.100 5.980 5.430 6.150 ;
        RECT 5.100 9.915 5.430 10.085 ;
        RECT 5.100 13.850 5.430 14.020 ;
        RECT 5.100 17.785 5.430 17.955 ;
        RECT 5.630 1.330 5.800 1.660 ;
        RECT 5.630 5.265 5.800 5.595 ;
        RECT 5.630 9.200 5.800 9.530 ;
        RECT 5.630 13.135 5.800 13.465 ;
        RECT 5.630 17.070 5.800 17.400 ;
        RECT 6.020 0.790 6.190 1.120 ;
        RECT 6.020 4.725 6.190 5.055 ;
        RECT 6.020 8.660 6.190 8.990 ;
        RECT 6.020 12.595 6.190 12.925 ;
        RECT 6.020 16.530 6.190 16.860 ;
        RECT 6.410 1.330 6.580 1.660 ;
        RECT 6.410 5.265 6.580 5.595 ;
        RECT 6.410 9.200 6.580 9.530 ;
        RECT 6.410 13.135 6.580 13.465 ;
        RECT 6.410 17.070 6.580 17.400 ;
        RECT 6.780 2.045 7.110 2.215 ;
        RECT 6.780 5.980 7.110 6.150 ;
        RECT 6.780 9.915 7.110 10.085 ;
        RECT 6.780 13.850 7.110 14.020 ;
        RECT 6.780 17.785 7.110 17.955 ;
        RECT 7.190 1.330 7.360 1.660 ;
        RECT 7.190 5.265 7.360 5.595 ;
        RECT 7.190 9.200 7.360 9.530 ;
        RECT 7.190 13.135 7.360 13.465 ;
        RECT 7.190 17.070 7.360 17.400 ;
        RECT 7.580 0.790 7.750 1.120 ;
        RECT 7.580 4.725 7.750 5.055 ;
        RECT 7.580 8.660 7.750 8.990 ;
        RECT 7.580 12.595 7.750 12.925 ;
        RECT 7.580 16.530 7.750 16.860 ;
        RECT 7.970 1.330 8.140 1.660 ;
        RECT 7.970 5.265 8.140 5.595 ;
        RECT 7.970 9.200 8.140 9.530 ;
        RECT 7.970 13.135 8.140 13.465 ;
        RECT 7.970 17.070 8.140 17.400 ;
        RECT 8.680 0.240 8.850 20.730 ;
  END
END pmirrorpair

END LIBRARY
