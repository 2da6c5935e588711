VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf 0 0 ;
  SIZE 6.320 BY 17.440 ;
  SYMMETRY X Y ;
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.465 9.590 4.505 9.790 ;
    END
  END INN
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.545 9.590 2.585 9.790 ;
    END
  END INP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.055 10.010 3.095 10.210 ;
    END
  END OUTN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.975 10.010 5.120 10.210 ;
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
        RECT 0.110 16.005 6.210 17.440 ;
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
      RECT 0.000 0.360 0.360 17.080 ;
      RECT 0.990 0.360 1.250 2.570 ;
      RECT 2.350 0.360 2.610 2.570 ;
      RECT 3.710 0.360 3.970 2.570 ;
      RECT 5.070 0.360 5.330 2.570 ;
      RECT 5.960 0.360 6.320 17.080 ;
      RECT 1.670 1.210 1.930 2.570 ;
      RECT 3.030 1.210 3.290 2.570 ;
      RECT 4.390 1.210 4.650 2.570 ;
      RECT 0.975 2.750 1.265 2.780 ;
      RECT 0.975 2.780 5.200 2.940 ;
      RECT 0.975 2.940 1.265 3.040 ;
      RECT 1.560 4.810 1.820 8.670 ;
      RECT 2.070 4.810 2.330 8.670 ;
      RECT 2.580 4.810 2.840 8.670 ;
      RECT 3.480 4.810 3.740 8.670 ;
      RECT 3.990 4.810 4.250 8.670 ;
      RECT 4.500 4.810 4.760 8.670 ;
      RECT 1.545 8.850 1.835 8.880 ;
      RECT 3.465 8.850 3.755 8.880 ;
      RECT 1.545 8.880 2.710 9.040 ;
      RECT 3.465 8.880 4.630 9.040 ;
      RECT 1.545 9.040 1.835 9.140 ;
      RECT 3.465 9.040 3.755 9.140 ;
      RECT 1.180 10.840 2.640 11.140 ;
      RECT 3.680 10.840 5.140 11.140 ;
      RECT 1.180 16.000 2.640 16.300 ;
      RECT 3.680 16.000 5.140 16.300 ;
      RECT 0.000 17.080 6.320 17.440 ;
    LAYER Metal2 ;
      RECT 1.700 2.280 1.900 3.865 ;
      RECT 3.060 2.280 3.260 4.155 ;
      RECT 4.420 2.280 4.620 3.865 ;
      RECT 1.020 2.750 1.220 3.735 ;
      RECT 1.590 3.865 1.900 4.155 ;
      RECT 2.610 3.865 2.810 5.100 ;
      RECT 3.510 3.865 3.710 5.100 ;
      RECT 4.420 3.865 4.730 4.155 ;
      RECT 1.590 4.155 1.790 5.100 ;
      RECT 4.530 4.155 4.730 5.100 ;
      RECT 2.100 8.380 2.300 9.965 ;
      RECT 4.020 8.380 4.220 10.255 ;
      RECT 1.590 8.850 1.790 9.835 ;
      RECT 3.510 8.850 3.710 9.835 ;
      RECT 2.100 9.965 2.575 10.255 ;
      RECT 4.875 9.965 5.075 11.135 ;
      RECT 2.375 10.255 2.575 11.135 ;
    LAYER Metal3 ;
      RECT 1.545 3.910 4.775 4.110 ;
  END
END cml_buf

END LIBRARY
