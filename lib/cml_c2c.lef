VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_c2c
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_c2c 0 0 ;
  SIZE 15.225 BY 15.820 ;
  SYMMETRY X Y ;
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.340 8.850 7.380 9.050 ;
    END
  END INN
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.420 9.690 5.460 9.890 ;
    END
  END INP
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.180 10.110 12.930 10.310 ;
    END
  END OUT
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.195 3.490 7.235 3.690 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.110 13.450 15.115 15.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.960 5.170 10.980 5.370 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 15.225 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 15.225 0.360 ;
      RECT 0.000 0.360 0.360 15.460 ;
      RECT 6.210 0.360 6.470 2.570 ;
      RECT 7.570 0.360 7.830 2.570 ;
      RECT 8.930 0.360 9.190 2.570 ;
      RECT 14.865 0.360 15.225 15.460 ;
      RECT 6.890 1.210 7.150 2.570 ;
      RECT 8.250 1.210 8.510 2.570 ;
      RECT 6.195 2.750 6.485 2.780 ;
      RECT 6.195 2.780 9.060 2.940 ;
      RECT 6.195 2.940 6.485 3.040 ;
      RECT 4.435 6.070 4.695 7.930 ;
      RECT 4.945 6.070 5.205 7.930 ;
      RECT 5.455 6.070 5.715 7.930 ;
      RECT 6.355 6.070 6.615 7.930 ;
      RECT 6.865 6.070 7.125 7.930 ;
      RECT 7.375 6.070 7.635 7.930 ;
      RECT 8.275 6.070 8.535 6.930 ;
      RECT 8.785 6.070 9.045 6.930 ;
      RECT 9.685 6.070 9.945 6.930 ;
      RECT 10.195 6.070 10.455 6.930 ;
      RECT 10.705 6.070 10.965 6.930 ;
      RECT 8.260 7.110 8.550 7.140 ;
      RECT 9.670 7.110 9.960 7.140 ;
      RECT 8.260 7.140 8.945 7.300 ;
      RECT 9.670 7.140 10.835 7.300 ;
      RECT 8.260 7.300 8.550 7.400 ;
      RECT 9.670 7.300 9.960 7.400 ;
      RECT 4.420 8.110 4.710 8.140 ;
      RECT 6.340 8.110 6.630 8.140 ;
      RECT 4.420 8.140 5.585 8.300 ;
      RECT 6.340 8.140 7.505 8.300 ;
      RECT 4.420 8.300 4.710 8.400 ;
      RECT 6.340 8.300 6.630 8.400 ;
      RECT 1.515 11.140 3.715 11.300 ;
      RECT 5.075 11.140 7.275 11.300 ;
      RECT 8.635 11.140 10.325 11.300 ;
      RECT 11.685 11.140 13.885 11.300 ;
      RECT 1.515 11.300 1.675 14.320 ;
      RECT 3.555 11.300 3.715 14.320 ;
      RECT 5.075 11.300 5.235 14.320 ;
      RECT 7.115 11.300 7.275 14.320 ;
      RECT 8.635 11.300 8.795 14.320 ;
      RECT 10.165 11.300 10.325 14.320 ;
      RECT 11.685 11.300 11.845 14.320 ;
      RECT 13.725 11.300 13.885 14.320 ;
      RECT 1.960 11.485 2.250 11.510 ;
      RECT 5.520 11.485 5.810 11.510 ;
      RECT 9.080 11.485 9.370 11.510 ;
      RECT 12.130 11.485 12.420 11.510 ;
      RECT 1.960 11.510 3.125 11.670 ;
      RECT 5.520 11.510 6.685 11.670 ;
      RECT 9.080 11.510 9.765 11.670 ;
      RECT 12.130 11.510 13.295 11.670 ;
      RECT 1.960 11.670 2.250 11.695 ;
      RECT 5.520 11.670 5.810 11.695 ;
      RECT 9.080 11.670 9.370 11.695 ;
      RECT 12.130 11.670 12.420 11.695 ;
      RECT 1.975 11.880 2.235 13.740 ;
      RECT 2.485 11.880 2.745 13.740 ;
      RECT 2.995 11.880 3.255 13.740 ;
      RECT 5.535 11.880 5.795 13.740 ;
      RECT 6.045 11.880 6.305 13.740 ;
      RECT 6.555 11.880 6.815 13.740 ;
      RECT 9.095 11.880 9.355 13.740 ;
      RECT 9.605 11.880 9.865 13.740 ;
      RECT 12.145 11.880 12.405 13.740 ;
      RECT 12.655 11.880 12.915 13.740 ;
      RECT 13.165 11.880 13.425 13.740 ;
      RECT 2.105 13.950 3.125 14.110 ;
      RECT 5.665 13.950 6.685 14.110 ;
      RECT 9.195 13.950 9.765 14.110 ;
      RECT 12.275 13.950 13.295 14.110 ;
      RECT 2.470 14.295 2.760 14.320 ;
      RECT 6.030 14.295 6.320 14.320 ;
      RECT 9.335 14.295 9.625 14.320 ;
      RECT 12.640 14.295 12.930 14.320 ;
      RECT 1.515 14.320 3.715 14.480 ;
      RECT 5.075 14.320 7.275 14.480 ;
      RECT 8.635 14.320 10.325 14.480 ;
      RECT 11.685 14.320 13.885 14.480 ;
      RECT 2.470 14.480 2.760 14.505 ;
      RECT 6.030 14.480 6.320 14.505 ;
      RECT 9.335 14.480 9.625 14.505 ;
      RECT 12.640 14.480 12.930 14.505 ;
      RECT 0.000 15.460 15.225 15.820 ;
    LAYER Metal2 ;
      RECT 1.005 0.360 1.205 5.415 ;
      RECT 6.920 2.280 7.120 4.575 ;
      RECT 8.280 2.280 8.480 4.575 ;
      RECT 6.240 2.750 6.440 3.735 ;
      RECT 4.465 4.285 4.665 6.360 ;
      RECT 5.485 4.285 5.685 6.360 ;
      RECT 6.385 4.285 6.585 6.360 ;
      RECT 7.405 4.285 7.605 6.360 ;
      RECT 8.305 5.125 8.505 6.360 ;
      RECT 9.715 5.125 9.915 6.360 ;
      RECT 10.735 5.125 10.935 6.360 ;
      RECT 8.815 6.640 9.015 9.515 ;
      RECT 10.225 6.640 10.425 10.355 ;
      RECT 8.305 7.110 8.505 10.355 ;
      RECT 9.715 7.110 9.915 9.225 ;
      RECT 4.975 7.640 5.175 10.355 ;
      RECT 6.895 7.640 7.095 10.355 ;
      RECT 4.465 8.110 4.665 9.935 ;
      RECT 6.385 8.110 6.585 9.095 ;
      RECT 9.635 9.225 9.915 9.515 ;
      RECT 12.175 9.225 12.375 11.735 ;
      RECT 9.635 9.515 9.835 12.170 ;
      RECT 2.005 10.065 2.205 11.735 ;
      RECT 2.515 10.065 2.715 12.170 ;
      RECT 5.565 10.065 5.765 11.735 ;
      RECT 6.075 10.065 6.275 12.170 ;
      RECT 9.125 10.065 9.325 11.735 ;
      RECT 12.685 10.065 12.885 12.170 ;
    LAYER Metal3 ;
      RECT 4.420 4.330 8.525 4.530 ;
      RECT 8.770 9.270 12.420 9.470 ;
      RECT 1.960 10.110 5.810 10.310 ;
      RECT 6.030 10.110 9.370 10.310 ;
  END
END cml_c2c

END LIBRARY
