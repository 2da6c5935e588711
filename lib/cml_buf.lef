VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf 0 0 ;
  SIZE 9.220 BY 15.760 ;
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
        RECT 2.275 7.600 2.565 8.345 ;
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
        RECT 7.165 7.575 7.455 9.010 ;
    END
  END OUTP
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.875 0.965 2.165 1.710 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 14.325 9.220 15.760 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 9.220 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 9.220 0.360 ;
      RECT 0.000 0.360 0.360 15.400 ;
      RECT 8.860 0.360 9.220 15.400 ;
      RECT 1.875 0.965 2.165 1.030 ;
      RECT 1.875 1.030 6.650 1.190 ;
      RECT 1.875 1.190 2.165 1.255 ;
      RECT 2.440 1.400 2.700 2.940 ;
      RECT 3.120 1.400 3.380 2.760 ;
      RECT 3.800 1.400 4.060 2.940 ;
      RECT 4.480 1.400 4.740 2.760 ;
      RECT 5.160 1.400 5.420 2.940 ;
      RECT 5.840 1.400 6.100 2.760 ;
      RECT 6.520 1.400 6.780 2.940 ;
      RECT 2.420 2.940 6.800 3.085 ;
      RECT 2.290 3.085 6.930 3.230 ;
      RECT 2.290 3.230 2.550 7.420 ;
      RECT 6.670 3.230 6.930 7.420 ;
      RECT 1.780 3.560 2.040 7.420 ;
      RECT 2.800 3.560 3.060 7.420 ;
      RECT 6.160 3.560 6.420 7.420 ;
      RECT 7.180 3.560 7.440 7.420 ;
      RECT 2.275 7.600 2.565 7.630 ;
      RECT 6.655 7.600 6.945 7.630 ;
      RECT 1.910 7.630 2.930 7.790 ;
      RECT 6.290 7.630 7.310 7.790 ;
      RECT 2.275 7.790 2.565 7.890 ;
      RECT 6.655 7.790 6.945 7.890 ;
      RECT 1.180 9.160 2.640 9.460 ;
      RECT 6.580 9.160 8.040 9.460 ;
      RECT 1.180 14.320 2.640 14.620 ;
      RECT 6.580 14.320 8.040 14.620 ;
      RECT 0.000 15.400 9.220 15.760 ;
    LAYER Metal2 ;
      RECT 3.105 0.360 3.395 1.690 ;
      RECT 4.465 0.360 4.755 1.690 ;
      RECT 5.825 0.360 6.115 1.690 ;
      RECT 1.765 7.175 3.075 7.375 ;
      RECT 6.145 7.175 7.455 7.375 ;
      RECT 1.765 7.375 2.055 7.575 ;
      RECT 7.165 7.375 7.455 7.575 ;
      RECT 1.765 9.010 2.055 9.455 ;
      RECT 7.165 9.010 7.455 9.455 ;
  END
END cml_buf

END LIBRARY
