VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by tekmatchcell.views.lef from the drawing of mimpair
MACRO mimpair
  CLASS BLOCK ;
  FOREIGN mimpair ;
  ORIGIN 0 0 ;
  SIZE 41.410 BY 25.280 ;
  PIN ca
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 7.445 7.355 7.845 24.565 ;
        RECT 7.445 15.260 8.245 15.860 ;
        RECT 7.445 24.165 34.765 24.565 ;
        RECT 8.245 13.195 12.975 17.925 ;
        RECT 14.175 7.355 14.575 24.565 ;
        RECT 14.175 9.420 14.975 10.020 ;
        RECT 14.975 7.355 19.705 12.085 ;
        RECT 20.905 7.355 21.305 24.565 ;
        RECT 20.905 9.420 21.705 10.020 ;
        RECT 21.705 7.355 26.435 12.085 ;
        RECT 27.635 7.355 28.035 24.565 ;
        RECT 27.635 15.260 28.435 15.860 ;
        RECT 28.435 13.195 33.165 17.925 ;
        RECT 34.365 7.355 34.765 24.565 ;
    END
  END ca
  PIN cb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 6.645 0.715 7.045 17.925 ;
        RECT 6.645 0.715 33.965 1.115 ;
        RECT 8.245 7.355 12.975 12.085 ;
        RECT 12.975 9.420 13.775 10.020 ;
        RECT 13.375 0.715 13.775 17.925 ;
        RECT 14.975 13.195 19.705 17.925 ;
        RECT 19.705 15.260 20.505 15.860 ;
        RECT 20.105 0.715 20.505 17.925 ;
        RECT 21.705 13.195 26.435 17.925 ;
        RECT 26.435 15.260 27.235 15.860 ;
        RECT 26.835 0.715 27.235 17.925 ;
        RECT 28.435 7.355 33.165 12.085 ;
        RECT 33.165 9.420 33.965 10.020 ;
        RECT 33.565 0.715 33.965 17.925 ;
    END
  END cb
  PIN bot
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.725 1.240 40.685 24.040 ;
      LAYER met4 ;
        RECT 0.715 3.580 1.515 4.180 ;
        RECT 0.715 3.680 1.115 4.080 ;
        RECT 0.715 9.420 1.515 10.020 ;
        RECT 0.715 9.520 1.115 9.920 ;
        RECT 0.715 15.260 1.515 15.860 ;
        RECT 0.715 15.360 1.115 15.760 ;
        RECT 1.515 1.515 6.245 6.245 ;
        RECT 1.515 7.355 6.245 12.085 ;
        RECT 1.515 13.195 6.245 17.925 ;
        RECT 1.515 19.035 6.245 23.765 ;
        RECT 6.245 21.100 7.045 21.700 ;
        RECT 6.645 21.200 7.045 21.600 ;
        RECT 7.445 3.580 8.245 4.180 ;
        RECT 7.445 3.680 7.845 4.080 ;
        RECT 8.245 1.515 12.975 6.245 ;
        RECT 8.245 19.035 12.975 23.765 ;
        RECT 12.975 21.100 13.775 21.700 ;
        RECT 13.375 21.200 13.775 21.600 ;
        RECT 14.175 3.580 14.975 4.180 ;
        RECT 14.175 3.680 14.575 4.080 ;
        RECT 14.975 1.515 19.705 6.245 ;
        RECT 14.975 19.035 19.705 23.765 ;
        RECT 19.705 21.100 20.505 21.700 ;
        RECT 20.105 21.200 20.505 21.600 ;
        RECT 20.905 3.580 21.705 4.180 ;
        RECT 20.905 3.680 21.305 4.080 ;
        RECT 21.705 1.515 26.435 6.245 ;
        RECT 21.705 19.035 26.435 23.765 ;
        RECT 26.435 21.100 27.235 21.700 ;
        RECT 26.835 21.200 27.235 21.600 ;
        RECT 27.635 3.580 28.435 4.180 ;
        RECT 27.635 3.680 28.035 4.080 ;
        RECT 28.435 1.515 33.165 6.245 ;
        RECT 28.435 19.035 33.165 23.765 ;
        RECT 33.165 21.100 33.965 21.700 ;
        RECT 33.565 21.200 33.965 21.600 ;
        RECT 34.365 3.580 35.165 4.180 ;
        RECT 34.365 3.680 34.765 4.080 ;
        RECT 35.165 1.515 39.895 6.245 ;
        RECT 35.165 7.355 39.895 12.085 ;
        RECT 35.165 13.195 39.895 17.925 ;
        RECT 35.165 19.035 39.895 23.765 ;
        RECT 39.895 9.420 40.695 10.020 ;
        RECT 39.895 15.260 40.695 15.860 ;
        RECT 39.895 21.100 40.695 21.700 ;
        RECT 40.295 9.520 40.695 9.920 ;
        RECT 40.295 15.360 40.695 15.760 ;
        RECT 40.295 21.200 40.695 21.600 ;
    END
  END bot
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 0.415 25.155 ;
        RECT 0.125 0.125 41.285 0.415 ;
        RECT 0.125 24.865 41.285 25.155 ;
        RECT 40.995 0.125 41.285 25.155 ;
    END
  END vss
  OBS
      LAYER li1 ;
        RECT 0.185 0.185 0.355 25.095 ;
        RECT 0.185 0.185 41.225 0.355 ;
        RECT 0.185 24.925 41.225 25.095 ;
        RECT 41.055 0.185 41.225 25.095 ;
  END
END mimpair

END LIBRARY
