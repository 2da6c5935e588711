VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf 0 0 ;
  SIZE 6.320 BY 19.120 ;
  SYMMETRY X Y ;
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.465 10.430 4.505 10.630 ;
    END
  END INN
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.545 10.010 2.585 10.210 ;
    END
  END INP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.765 11.690 2.805 11.890 ;
    END
  END OUTN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.975 11.270 5.015 11.470 ;
    END
  END OUTP
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.975 3.490 2.015 3.690 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.685 6.320 19.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 6.320 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 6.320 0.360 ;
      RECT 0.000 0.360 0.360 18.760 ;
      RECT 0.990 0.360 1.250 2.570 ;
      RECT 2.350 0.360 2.610 2.570 ;
      RECT 3.710 0.360 3.970 2.570 ;
      RECT 5.070 0.360 5.330 2.570 ;
      RECT 5.960 0.360 6.320 18.760 ;
      RECT 1.670 1.210 1.930 2.570 ;
      RECT 3.030 1.210 3.290 2.570 ;
      RECT 4.390 1.210 4.650 2.570 ;
      RECT 0.975 2.750 1.265 2.780 ;
      RECT 0.975 2.780 5.200 2.940 ;
      RECT 0.975 2.940 1.265 3.040 ;
      RECT 1.560 5.230 1.820 9.090 ;
      RECT 2.070 5.230 2.330 9.090 ;
      RECT 2.580 5.230 2.840 9.090 ;
      RECT 3.480 5.230 3.740 9.090 ;
      RECT 3.990 5.230 4.250 9.090 ;
      RECT 4.500 5.230 4.760 9.090 ;
      RECT 1.545 9.270 1.835 9.300 ;
      RECT 3.465 9.270 3.755 9.300 ;
      RECT 1.545 9.300 2.710 9.460 ;
      RECT 3.465 9.300 4.630 9.460 ;
      RECT 1.545 9.460 1.835 9.560 ;
      RECT 3.465 9.460 3.755 9.560 ;
      RECT 1.180 12.520 2.640 12.820 ;
      RECT 3.680 12.520 5.140 12.820 ;
      RECT 1.180 17.680 2.640 17.980 ;
      RECT 3.680 17.680 5.140 17.980 ;
      RECT 0.000 18.760 6.320 19.120 ;
    LAYER Metal2 ;
      RECT 1.700 2.280 1.900 4.285 ;
      RECT 3.060 2.280 3.260 4.575 ;
      RECT 4.420 2.280 4.620 4.285 ;
      RECT 1.020 2.750 1.220 3.735 ;
      RECT 1.590 4.285 1.900 4.575 ;
      RECT 2.610 4.285 2.810 5.520 ;
      RECT 3.510 4.285 3.710 5.520 ;
      RECT 4.420 4.285 4.730 4.575 ;
      RECT 1.590 4.575 1.790 5.520 ;
      RECT 4.530 4.575 4.730 5.520 ;
      RECT 2.100 8.800 2.300 11.645 ;
      RECT 4.020 8.800 4.220 11.225 ;
      RECT 1.590 9.270 1.790 10.255 ;
      RECT 3.510 9.270 3.710 10.675 ;
      RECT 4.020 11.225 4.510 11.515 ;
      RECT 4.310 11.515 4.510 12.815 ;
      RECT 1.810 11.645 2.300 11.935 ;
      RECT 1.810 11.935 2.010 12.815 ;
    LAYER Metal3 ;
      RECT 1.545 4.330 4.775 4.530 ;
  END
END cml_buf

END LIBRARY
