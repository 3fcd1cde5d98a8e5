VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by tekmatchcell.views.lef from the drawing of rpair
MACRO rpair
  CLASS BLOCK ;
  FOREIGN rpair ;
  ORIGIN 0 0 ;
  SIZE 15.730 BY 19.840 ;
  PIN pa
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.635 1.365 12.895 5.965 ;
      LAYER met2 ;
        RECT 1.405 1.375 14.325 1.675 ;
    END
  END pa
  PIN na
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.835 2.365 3.095 5.965 ;
      LAYER met2 ;
        RECT 1.405 2.375 14.325 2.675 ;
    END
  END na
  PIN pb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.235 0.865 11.495 5.965 ;
      LAYER met2 ;
        RECT 1.405 0.875 14.325 1.175 ;
    END
  END pb
  PIN nb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.235 1.865 4.495 5.965 ;
      LAYER met2 ;
        RECT 1.405 1.875 14.325 2.175 ;
    END
  END nb
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 0.415 19.715 ;
        RECT 0.125 0.125 15.605 0.415 ;
        RECT 0.125 19.425 15.605 19.715 ;
        RECT 15.315 0.125 15.605 19.715 ;
    END
  END vss
  OBS
      LAYER li1 ;
        RECT 0.185 0.185 0.355 19.655 ;
        RECT 0.185 0.185 15.545 0.355 ;
        RECT 0.185 3.840 1.565 6.000 ;
        RECT 0.185 15.840 1.565 18.000 ;
        RECT 0.185 19.485 15.545 19.655 ;
        RECT 1.065 3.840 2.065 6.000 ;
        RECT 1.065 15.840 2.065 18.000 ;
        RECT 2.465 3.840 3.465 6.000 ;
        RECT 2.465 15.840 3.465 18.000 ;
        RECT 3.865 3.840 4.865 6.000 ;
        RECT 3.865 15.840 4.865 18.000 ;
        RECT 5.265 3.840 6.265 6.000 ;
        RECT 5.265 15.840 6.265 18.000 ;
        RECT 6.665 3.840 7.665 6.000 ;
        RECT 6.665 15.840 7.665 18.000 ;
        RECT 8.065 3.840 9.065 6.000 ;
        RECT 8.065 15.840 9.065 18.000 ;
        RECT 9.465 3.840 10.465 6.000 ;
        RECT 9.465 15.840 10.465 18.000 ;
        RECT 10.865 3.840 11.865 6.000 ;
        RECT 10.865 15.840 11.865 18.000 ;
        RECT 12.265 3.840 13.265 6.000 ;
        RECT 12.265 15.840 13.265 18.000 ;
        RECT 13.665 3.840 14.665 6.000 ;
        RECT 13.665 15.840 14.665 18.000 ;
        RECT 14.165 3.840 15.545 6.000 ;
        RECT 14.165 15.840 15.545 18.000 ;
        RECT 15.375 0.185 15.545 19.655 ;
      LAYER met1 ;
        RECT 1.420 3.875 1.710 5.965 ;
        RECT 1.420 15.875 1.710 17.965 ;
        RECT 2.820 3.875 3.110 5.965 ;
        RECT 2.820 15.875 3.110 17.965 ;
        RECT 2.835 15.875 3.095 18.475 ;
        RECT 4.220 3.875 4.510 5.965 ;
        RECT 4.220 15.875 4.510 17.965 ;
        RECT 4.235 15.875 4.495 18.975 ;
        RECT 5.620 3.875 5.910 5.965 ;
        RECT 5.620 15.875 5.910 17.965 ;
        RECT 5.635 3.365 5.895 5.965 ;
        RECT 5.635 15.875 5.895 18.475 ;
        RECT 7.020 3.875 7.310 5.965 ;
        RECT 7.020 15.875 7.310 17.965 ;
        RECT 7.035 2.865 7.295 5.965 ;
        RECT 7.035 15.875 7.295 18.975 ;
        RECT 8.420 3.875 8.710 5.965 ;
        RECT 8.420 15.875 8.710 17.965 ;
        RECT 8.435 2.865 8.695 5.965 ;
        RECT 8.435 15.875 8.695 18.475 ;
        RECT 9.820 3.875 10.110 5.965 ;
        RECT 9.820 15.875 10.110 17.965 ;
        RECT 9.835 3.365 10.095 5.965 ;
        RECT 9.835 15.875 10.095 18.975 ;
        RECT 11.220 3.875 11.510 5.965 ;
        RECT 11.220 15.875 11.510 17.965 ;
        RECT 11.235 15.875 11.495 18.475 ;
        RECT 12.620 3.875 12.910 5.965 ;
        RECT 12.620 15.875 12.910 17.965 ;
        RECT 12.635 15.875 12.895 18.975 ;
        RECT 14.020 3.875 14.310 5.965 ;
        RECT 14.020 15.875 14.310 17.965 ;
      LAYER met2 ;
        RECT 2.805 18.165 5.925 18.465 ;
        RECT 4.205 18.665 7.325 18.965 ;
        RECT 5.605 3.375 10.125 3.675 ;
        RECT 7.005 2.875 8.725 3.175 ;
        RECT 8.405 18.165 11.525 18.465 ;
        RECT 9.805 18.665 12.925 18.965 ;
  END
END rpair

END LIBRARY
