VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_mux2fb
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_mux2fb 0 0 ;
  SIZE 20.040 BY 25.100 ;
  SYMMETRY X Y ;
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.485 16.530 7.525 16.730 ;
    END
  END AN
  PIN AP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.565 16.530 5.605 16.730 ;
    END
  END AP
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.325 16.530 11.365 16.730 ;
    END
  END BN
  PIN BP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.405 16.530 9.445 16.730 ;
    END
  END BP
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.885 9.590 3.925 9.790 ;
    END
  END SN
  PIN SP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.965 9.590 2.005 9.790 ;
    END
  END SP
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.835 3.490 8.875 3.690 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.110 23.665 19.930 25.100 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 20.040 0.360 ;
    END
  END VSS
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.075 17.370 14.455 17.570 ;
    END
  END ZN
  PIN ZP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.995 16.950 14.965 17.150 ;
    END
  END ZP
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 20.040 0.360 ;
      RECT 0.000 0.360 0.360 24.740 ;
      RECT 7.850 0.360 8.110 2.570 ;
      RECT 9.210 0.360 9.470 2.570 ;
      RECT 10.570 0.360 10.830 2.570 ;
      RECT 11.930 0.360 12.190 2.570 ;
      RECT 19.680 0.360 20.040 24.740 ;
      RECT 8.530 1.210 8.790 2.570 ;
      RECT 9.890 1.210 10.150 2.570 ;
      RECT 11.250 1.210 11.510 2.570 ;
      RECT 7.835 2.750 8.125 2.780 ;
      RECT 7.835 2.780 12.060 2.940 ;
      RECT 7.835 2.940 8.125 3.040 ;
      RECT 5.020 4.740 11.420 5.040 ;
      RECT 12.460 4.740 18.860 5.040 ;
      RECT 0.980 4.810 1.240 8.670 ;
      RECT 1.490 4.810 1.750 8.670 ;
      RECT 2.000 4.810 2.260 8.670 ;
      RECT 2.900 4.810 3.160 8.670 ;
      RECT 3.410 4.810 3.670 8.670 ;
      RECT 3.920 4.810 4.180 8.670 ;
      RECT 5.020 5.800 11.420 6.100 ;
      RECT 12.460 5.800 18.860 6.100 ;
      RECT 0.965 8.850 1.255 8.880 ;
      RECT 2.885 8.850 3.175 8.880 ;
      RECT 0.965 8.880 2.130 9.040 ;
      RECT 2.885 8.880 4.050 9.040 ;
      RECT 0.965 9.040 1.255 9.140 ;
      RECT 2.885 9.040 3.175 9.140 ;
      RECT 4.580 11.750 4.840 15.610 ;
      RECT 5.090 11.750 5.350 15.610 ;
      RECT 5.600 11.750 5.860 15.610 ;
      RECT 6.500 11.750 6.760 15.610 ;
      RECT 7.010 11.750 7.270 15.610 ;
      RECT 7.520 11.750 7.780 15.610 ;
      RECT 8.420 11.750 8.680 15.610 ;
      RECT 8.930 11.750 9.190 15.610 ;
      RECT 9.440 11.750 9.700 15.610 ;
      RECT 10.340 11.750 10.600 15.610 ;
      RECT 10.850 11.750 11.110 15.610 ;
      RECT 11.360 11.750 11.620 15.610 ;
      RECT 12.260 11.750 12.520 13.610 ;
      RECT 12.770 11.750 13.030 13.610 ;
      RECT 13.280 11.750 13.540 13.610 ;
      RECT 14.180 11.750 14.440 13.610 ;
      RECT 14.690 11.750 14.950 13.610 ;
      RECT 15.200 11.750 15.460 13.610 ;
      RECT 12.245 13.790 12.535 13.820 ;
      RECT 14.165 13.790 14.455 13.820 ;
      RECT 12.245 13.820 13.410 13.980 ;
      RECT 14.165 13.820 15.330 13.980 ;
      RECT 12.245 13.980 12.535 14.080 ;
      RECT 14.165 13.980 14.455 14.080 ;
      RECT 4.565 15.790 4.855 15.820 ;
      RECT 6.485 15.790 6.775 15.820 ;
      RECT 8.405 15.790 8.695 15.820 ;
      RECT 10.325 15.790 10.615 15.820 ;
      RECT 4.565 15.820 5.730 15.980 ;
      RECT 6.485 15.820 7.650 15.980 ;
      RECT 8.405 15.820 9.570 15.980 ;
      RECT 10.325 15.820 11.490 15.980 ;
      RECT 4.565 15.980 4.855 16.080 ;
      RECT 6.485 15.980 6.775 16.080 ;
      RECT 8.405 15.980 8.695 16.080 ;
      RECT 10.325 15.980 10.615 16.080 ;
      RECT 8.040 18.200 9.500 18.500 ;
      RECT 10.540 18.200 12.000 18.500 ;
      RECT 8.040 23.660 9.500 23.960 ;
      RECT 10.540 23.660 12.000 23.960 ;
      RECT 0.000 24.740 20.040 25.100 ;
    LAYER Metal2 ;
      RECT 8.560 2.280 8.760 4.155 ;
      RECT 9.920 2.280 10.120 4.155 ;
      RECT 11.280 2.280 11.480 3.865 ;
      RECT 7.880 2.750 8.080 3.735 ;
      RECT 1.010 3.865 1.210 5.100 ;
      RECT 2.030 3.865 2.230 5.100 ;
      RECT 2.930 3.865 3.130 5.100 ;
      RECT 3.950 3.865 4.150 5.100 ;
      RECT 11.165 3.865 11.480 4.155 ;
      RECT 17.805 3.865 18.005 5.035 ;
      RECT 11.165 4.155 11.365 5.035 ;
      RECT 5.115 5.805 5.315 10.255 ;
      RECT 18.605 5.805 18.805 11.095 ;
      RECT 1.520 8.380 1.720 11.095 ;
      RECT 3.440 8.380 3.640 10.675 ;
      RECT 1.010 8.850 1.210 9.835 ;
      RECT 2.930 8.850 3.130 9.835 ;
      RECT 12.290 9.965 12.490 12.040 ;
      RECT 13.310 9.965 13.510 12.040 ;
      RECT 8.450 10.385 8.650 12.040 ;
      RECT 9.470 10.385 9.670 12.040 ;
      RECT 10.370 10.385 10.570 12.040 ;
      RECT 11.390 10.385 11.590 12.040 ;
      RECT 4.610 10.805 4.810 12.040 ;
      RECT 5.630 10.805 5.830 12.040 ;
      RECT 6.530 10.805 6.730 12.040 ;
      RECT 7.550 10.805 7.750 12.040 ;
      RECT 14.210 10.805 14.410 12.040 ;
      RECT 15.230 10.805 15.430 12.040 ;
      RECT 12.800 13.320 13.000 17.615 ;
      RECT 14.720 13.320 14.920 17.195 ;
      RECT 12.290 13.790 12.490 17.195 ;
      RECT 14.210 13.790 14.410 17.615 ;
      RECT 5.120 15.320 5.320 17.615 ;
      RECT 7.040 15.320 7.240 17.195 ;
      RECT 8.960 15.320 9.160 17.325 ;
      RECT 10.880 15.320 11.080 17.195 ;
      RECT 4.610 15.790 4.810 16.775 ;
      RECT 6.530 15.790 6.730 16.775 ;
      RECT 8.450 15.790 8.650 16.775 ;
      RECT 10.370 15.790 10.570 16.775 ;
      RECT 11.585 16.905 11.785 18.495 ;
      RECT 8.960 17.325 9.435 17.615 ;
      RECT 9.235 17.615 9.435 18.495 ;
    LAYER Metal3 ;
      RECT 0.965 3.910 18.050 4.110 ;
      RECT 5.070 10.010 13.555 10.210 ;
      RECT 3.395 10.430 11.635 10.630 ;
      RECT 1.475 10.850 7.795 11.050 ;
      RECT 14.165 10.850 18.850 11.050 ;
  END
END cml_mux2fb

END LIBRARY
