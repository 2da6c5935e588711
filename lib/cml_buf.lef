VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf 0 0 ;
  SIZE 8.200 BY 15.760 ;
  SYMMETRY X Y ;
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.655 7.600 6.945 8.345 ;
    END
  END INN
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.255 7.600 1.545 8.345 ;
    END
  END INP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.765 7.575 2.055 9.010 ;
    END
  END OUTN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.145 7.575 6.435 9.010 ;
    END
  END OUTP
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.365 0.965 1.655 1.710 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 14.325 8.200 15.760 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 8.200 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 8.200 0.360 ;
      RECT 0.000 0.360 0.360 15.400 ;
      RECT 7.840 0.360 8.200 15.400 ;
      RECT 1.365 0.965 1.655 1.030 ;
      RECT 1.365 1.030 6.140 1.190 ;
      RECT 1.365 1.190 1.655 1.255 ;
      RECT 1.930 1.400 2.190 2.760 ;
      RECT 2.610 1.400 2.870 2.940 ;
      RECT 3.290 1.400 3.550 2.760 ;
      RECT 3.970 1.400 4.230 2.940 ;
      RECT 4.650 1.400 4.910 2.760 ;
      RECT 5.330 1.400 5.590 2.940 ;
      RECT 6.010 1.400 6.270 2.760 ;
      RECT 1.250 2.940 6.950 3.230 ;
      RECT 1.270 3.230 1.530 7.420 ;
      RECT 2.290 3.230 2.550 7.420 ;
      RECT 5.650 3.230 5.910 7.420 ;
      RECT 6.670 3.230 6.930 7.420 ;
      RECT 1.780 3.560 2.040 7.420 ;
      RECT 6.160 3.560 6.420 7.420 ;
      RECT 1.255 7.600 1.545 7.630 ;
      RECT 6.655 7.600 6.945 7.630 ;
      RECT 1.255 7.630 2.420 7.790 ;
      RECT 5.780 7.630 6.945 7.790 ;
      RECT 1.255 7.790 1.545 7.890 ;
      RECT 6.655 7.790 6.945 7.890 ;
      RECT 1.180 9.160 2.640 9.460 ;
      RECT 5.560 9.160 7.020 9.460 ;
      RECT 1.180 14.320 2.640 14.620 ;
      RECT 5.560 14.320 7.020 14.620 ;
      RECT 0.000 15.400 8.200 15.760 ;
    LAYER Metal2 ;
      RECT 1.915 0.360 2.205 1.690 ;
      RECT 3.275 0.360 3.565 1.690 ;
      RECT 4.635 0.360 4.925 1.690 ;
      RECT 5.995 0.360 6.285 1.690 ;
      RECT 1.765 7.175 2.055 7.575 ;
      RECT 6.145 7.175 6.435 7.575 ;
      RECT 1.765 9.010 2.055 9.455 ;
      RECT 6.145 9.010 6.435 9.455 ;
  END
END cml_buf

END LIBRARY
