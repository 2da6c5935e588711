VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_dff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_dff 0 0 ;
  SIZE 16.680 BY 26.240 ;
  SYMMETRY X Y ;
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.805 10.430 10.855 10.630 ;
    END
  END CKN
  PIN CKP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.725 10.010 8.935 10.210 ;
    END
  END CKP
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.885 17.370 3.925 17.570 ;
    END
  END DN
  PIN DP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.965 17.370 2.005 17.570 ;
    END
  END DP
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.155 17.790 14.695 17.990 ;
    END
  END QN
  PIN QP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.075 18.210 15.205 18.410 ;
    END
  END QP
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.665 3.490 8.935 3.690 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.110 24.805 16.570 26.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 16.680 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 16.680 0.360 ;
      RECT 0.000 0.360 0.360 25.880 ;
      RECT 3.680 0.360 3.940 2.570 ;
      RECT 5.040 0.360 5.300 2.570 ;
      RECT 6.400 0.360 6.660 2.570 ;
      RECT 7.760 0.360 8.020 2.570 ;
      RECT 8.660 0.360 8.920 2.570 ;
      RECT 10.020 0.360 10.280 2.570 ;
      RECT 11.380 0.360 11.640 2.570 ;
      RECT 12.740 0.360 13.000 2.570 ;
      RECT 16.320 0.360 16.680 25.880 ;
      RECT 4.360 1.210 4.620 2.570 ;
      RECT 5.720 1.210 5.980 2.570 ;
      RECT 7.080 1.210 7.340 2.570 ;
      RECT 9.340 1.210 9.600 2.570 ;
      RECT 10.700 1.210 10.960 2.570 ;
      RECT 12.060 1.210 12.320 2.570 ;
      RECT 3.665 2.750 3.955 2.780 ;
      RECT 8.645 2.750 8.935 2.780 ;
      RECT 3.665 2.780 7.890 2.940 ;
      RECT 8.645 2.780 12.870 2.940 ;
      RECT 3.665 2.940 3.955 3.040 ;
      RECT 8.645 2.940 8.935 3.040 ;
      RECT 4.820 5.230 5.080 9.090 ;
      RECT 5.330 5.230 5.590 9.090 ;
      RECT 5.840 5.230 6.100 9.090 ;
      RECT 6.740 5.230 7.000 9.090 ;
      RECT 7.250 5.230 7.510 9.090 ;
      RECT 7.760 5.230 8.020 9.090 ;
      RECT 8.660 5.230 8.920 9.090 ;
      RECT 9.170 5.230 9.430 9.090 ;
      RECT 9.680 5.230 9.940 9.090 ;
      RECT 10.580 5.230 10.840 9.090 ;
      RECT 11.090 5.230 11.350 9.090 ;
      RECT 11.600 5.230 11.860 9.090 ;
      RECT 4.805 9.270 5.095 9.300 ;
      RECT 6.725 9.270 7.015 9.300 ;
      RECT 8.645 9.270 8.935 9.300 ;
      RECT 10.565 9.270 10.855 9.300 ;
      RECT 4.805 9.300 5.970 9.460 ;
      RECT 6.725 9.300 7.890 9.460 ;
      RECT 8.645 9.300 9.810 9.460 ;
      RECT 10.565 9.300 11.730 9.460 ;
      RECT 4.805 9.460 5.095 9.560 ;
      RECT 6.725 9.460 7.015 9.560 ;
      RECT 8.645 9.460 8.935 9.560 ;
      RECT 10.565 9.460 10.855 9.560 ;
      RECT 0.980 12.590 1.240 15.450 ;
      RECT 1.490 12.590 1.750 15.450 ;
      RECT 2.000 12.590 2.260 15.450 ;
      RECT 2.900 12.590 3.160 15.450 ;
      RECT 3.410 12.590 3.670 15.450 ;
      RECT 3.920 12.590 4.180 15.450 ;
      RECT 4.820 12.590 5.080 16.450 ;
      RECT 5.330 12.590 5.590 16.450 ;
      RECT 5.840 12.590 6.100 16.450 ;
      RECT 6.740 12.590 7.000 16.450 ;
      RECT 7.250 12.590 7.510 16.450 ;
      RECT 7.760 12.590 8.020 16.450 ;
      RECT 8.660 12.590 8.920 15.450 ;
      RECT 9.170 12.590 9.430 15.450 ;
      RECT 9.680 12.590 9.940 15.450 ;
      RECT 10.580 12.590 10.840 15.450 ;
      RECT 11.090 12.590 11.350 15.450 ;
      RECT 11.600 12.590 11.860 15.450 ;
      RECT 12.500 12.590 12.760 16.450 ;
      RECT 13.010 12.590 13.270 16.450 ;
      RECT 13.520 12.590 13.780 16.450 ;
      RECT 14.420 12.590 14.680 16.450 ;
      RECT 14.930 12.590 15.190 16.450 ;
      RECT 15.440 12.590 15.700 16.450 ;
      RECT 0.965 15.630 1.255 15.660 ;
      RECT 2.885 15.630 3.175 15.660 ;
      RECT 8.645 15.630 8.935 15.660 ;
      RECT 10.565 15.630 10.855 15.660 ;
      RECT 0.965 15.660 2.130 15.820 ;
      RECT 2.885 15.660 4.050 15.820 ;
      RECT 8.645 15.660 9.810 15.820 ;
      RECT 10.565 15.660 11.730 15.820 ;
      RECT 0.965 15.820 1.255 15.920 ;
      RECT 2.885 15.820 3.175 15.920 ;
      RECT 8.645 15.820 8.935 15.920 ;
      RECT 10.565 15.820 10.855 15.920 ;
      RECT 4.805 16.630 5.095 16.660 ;
      RECT 6.725 16.630 7.015 16.660 ;
      RECT 12.485 16.630 12.775 16.660 ;
      RECT 14.405 16.630 14.695 16.660 ;
      RECT 4.805 16.660 5.970 16.820 ;
      RECT 6.725 16.660 7.890 16.820 ;
      RECT 12.485 16.660 13.650 16.820 ;
      RECT 14.405 16.660 15.570 16.820 ;
      RECT 4.805 16.820 5.095 16.920 ;
      RECT 6.725 16.820 7.015 16.920 ;
      RECT 12.485 16.820 12.775 16.920 ;
      RECT 14.405 16.820 14.695 16.920 ;
      RECT 3.860 19.040 5.320 19.340 ;
      RECT 6.360 19.040 7.820 19.340 ;
      RECT 8.860 19.040 10.320 19.340 ;
      RECT 11.360 19.040 12.820 19.340 ;
      RECT 3.860 24.800 5.320 25.100 ;
      RECT 6.360 24.800 7.820 25.100 ;
      RECT 8.860 24.800 10.320 25.100 ;
      RECT 11.360 24.800 12.820 25.100 ;
      RECT 0.000 25.880 16.680 26.240 ;
    LAYER Metal2 ;
      RECT 4.390 2.280 4.590 4.575 ;
      RECT 5.750 2.280 5.950 4.285 ;
      RECT 7.110 2.280 7.310 4.285 ;
      RECT 9.370 2.280 9.570 4.285 ;
      RECT 10.730 2.280 10.930 4.285 ;
      RECT 12.090 2.280 12.290 4.575 ;
      RECT 3.710 2.750 3.910 3.735 ;
      RECT 8.690 2.750 8.890 3.735 ;
      RECT 4.850 4.285 5.050 5.520 ;
      RECT 5.750 4.285 6.070 4.575 ;
      RECT 6.770 4.285 7.310 4.575 ;
      RECT 7.790 4.285 7.990 5.520 ;
      RECT 8.690 4.285 8.890 5.520 ;
      RECT 9.370 4.285 9.910 4.575 ;
      RECT 10.610 4.285 10.930 4.575 ;
      RECT 11.630 4.285 11.830 5.520 ;
      RECT 5.870 4.575 6.070 5.520 ;
      RECT 6.770 4.575 6.970 5.520 ;
      RECT 9.710 4.575 9.910 5.520 ;
      RECT 10.610 4.575 10.810 5.520 ;
      RECT 5.360 8.800 5.560 11.935 ;
      RECT 7.280 8.800 7.480 11.515 ;
      RECT 9.200 8.800 9.400 11.935 ;
      RECT 11.120 8.800 11.320 11.515 ;
      RECT 4.850 9.270 5.050 10.675 ;
      RECT 6.770 9.270 6.970 10.255 ;
      RECT 8.690 9.270 8.890 10.255 ;
      RECT 10.610 9.270 10.810 10.675 ;
      RECT 4.850 11.225 5.050 12.880 ;
      RECT 5.870 11.225 6.070 12.880 ;
      RECT 6.770 11.225 6.970 12.880 ;
      RECT 7.790 11.225 7.990 12.880 ;
      RECT 12.530 11.225 12.730 12.880 ;
      RECT 13.550 11.225 13.750 12.880 ;
      RECT 14.450 11.225 14.650 12.880 ;
      RECT 15.470 11.225 15.670 12.880 ;
      RECT 1.010 11.645 1.210 12.880 ;
      RECT 2.030 11.645 2.230 12.880 ;
      RECT 2.930 11.645 3.130 12.880 ;
      RECT 3.950 11.645 4.150 12.880 ;
      RECT 8.690 11.645 8.890 12.880 ;
      RECT 9.710 11.645 9.910 12.880 ;
      RECT 10.610 11.645 10.810 12.880 ;
      RECT 11.630 11.645 11.830 12.880 ;
      RECT 1.520 15.160 1.720 18.455 ;
      RECT 3.440 15.160 3.640 18.035 ;
      RECT 9.200 15.160 9.400 18.035 ;
      RECT 11.120 15.160 11.320 18.455 ;
      RECT 1.010 15.630 1.210 17.615 ;
      RECT 2.930 15.630 3.130 17.615 ;
      RECT 8.690 15.630 8.890 18.035 ;
      RECT 10.610 15.630 10.810 18.455 ;
      RECT 5.360 16.160 5.560 18.455 ;
      RECT 7.280 16.160 7.480 17.745 ;
      RECT 13.040 16.160 13.240 18.035 ;
      RECT 14.960 16.160 15.160 18.455 ;
      RECT 4.850 16.630 5.050 18.035 ;
      RECT 6.770 16.630 6.970 18.455 ;
      RECT 12.530 16.630 12.730 18.455 ;
      RECT 14.450 16.630 14.650 18.035 ;
      RECT 7.280 17.745 7.755 18.035 ;
      RECT 9.655 17.745 9.855 19.335 ;
      RECT 7.555 18.035 7.755 19.335 ;
      RECT 4.155 18.165 4.355 19.335 ;
      RECT 11.805 18.165 12.005 19.335 ;
    LAYER Metal3 ;
      RECT 4.345 4.330 8.035 4.530 ;
      RECT 8.645 4.330 12.335 4.530 ;
      RECT 4.805 11.270 8.035 11.470 ;
      RECT 11.075 11.270 15.715 11.470 ;
      RECT 0.965 11.690 5.605 11.890 ;
      RECT 8.645 11.690 11.875 11.890 ;
      RECT 3.395 17.790 8.935 17.990 ;
      RECT 1.475 18.210 10.855 18.410 ;
  END
END cml_dff

END LIBRARY
