VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_dco4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_dco4 0 0 ;
  SIZE 32.040 BY 22.200 ;
  SYMMETRY X Y ;
  PIN ICTL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.395 3.490 28.265 3.690 ;
    END
  END ICTL
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.965 13.370 30.055 13.570 ;
    END
  END OUTN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.885 12.530 30.565 12.730 ;
    END
  END OUTP
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.775 3.910 21.705 4.110 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.110 20.765 31.930 22.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 32.040 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 32.040 0.360 ;
      RECT 0.000 0.360 0.360 21.840 ;
      RECT 3.790 0.360 4.050 2.570 ;
      RECT 5.150 0.360 5.410 2.570 ;
      RECT 6.510 0.360 6.770 2.570 ;
      RECT 7.410 0.360 7.670 2.570 ;
      RECT 8.770 0.360 9.030 2.570 ;
      RECT 9.670 0.360 9.930 2.570 ;
      RECT 11.030 0.360 11.290 2.570 ;
      RECT 12.390 0.360 12.650 2.570 ;
      RECT 13.290 0.360 13.550 2.570 ;
      RECT 14.650 0.360 14.910 2.570 ;
      RECT 15.550 0.360 15.810 2.570 ;
      RECT 16.910 0.360 17.170 2.570 ;
      RECT 18.270 0.360 18.530 2.570 ;
      RECT 19.170 0.360 19.430 2.570 ;
      RECT 20.530 0.360 20.790 2.570 ;
      RECT 21.430 0.360 21.690 2.570 ;
      RECT 22.790 0.360 23.050 2.570 ;
      RECT 24.150 0.360 24.410 2.570 ;
      RECT 25.050 0.360 25.310 2.570 ;
      RECT 26.410 0.360 26.670 2.570 ;
      RECT 27.310 0.360 27.570 2.570 ;
      RECT 31.680 0.360 32.040 21.840 ;
      RECT 4.470 1.210 4.730 2.570 ;
      RECT 5.830 1.210 6.090 2.570 ;
      RECT 8.090 1.210 8.350 2.570 ;
      RECT 10.350 1.210 10.610 2.570 ;
      RECT 11.710 1.210 11.970 2.570 ;
      RECT 13.970 1.210 14.230 2.570 ;
      RECT 16.230 1.210 16.490 2.570 ;
      RECT 17.590 1.210 17.850 2.570 ;
      RECT 19.850 1.210 20.110 2.570 ;
      RECT 22.110 1.210 22.370 2.570 ;
      RECT 23.470 1.210 23.730 2.570 ;
      RECT 25.730 1.210 25.990 2.570 ;
      RECT 27.990 1.210 28.250 2.570 ;
      RECT 3.775 2.750 4.065 2.780 ;
      RECT 7.395 2.750 7.685 2.780 ;
      RECT 9.655 2.750 9.945 2.780 ;
      RECT 13.275 2.750 13.565 2.780 ;
      RECT 15.535 2.750 15.825 2.780 ;
      RECT 19.155 2.750 19.445 2.780 ;
      RECT 21.415 2.750 21.705 2.780 ;
      RECT 25.035 2.750 25.325 2.780 ;
      RECT 27.295 2.750 27.585 2.780 ;
      RECT 3.775 2.780 6.640 2.940 ;
      RECT 7.395 2.780 8.900 2.940 ;
      RECT 9.655 2.780 12.520 2.940 ;
      RECT 13.275 2.780 14.780 2.940 ;
      RECT 15.535 2.780 18.400 2.940 ;
      RECT 19.155 2.780 20.660 2.940 ;
      RECT 21.415 2.780 24.280 2.940 ;
      RECT 25.035 2.780 26.540 2.940 ;
      RECT 27.295 2.780 28.120 2.940 ;
      RECT 3.775 2.940 4.065 3.040 ;
      RECT 7.395 2.940 7.685 3.040 ;
      RECT 9.655 2.940 9.945 3.040 ;
      RECT 13.275 2.940 13.565 3.040 ;
      RECT 15.535 2.940 15.825 3.040 ;
      RECT 19.155 2.940 19.445 3.040 ;
      RECT 21.415 2.940 21.705 3.040 ;
      RECT 25.035 2.940 25.325 3.040 ;
      RECT 27.295 2.940 27.585 3.040 ;
      RECT 0.980 6.910 1.240 10.770 ;
      RECT 1.490 6.910 1.750 10.770 ;
      RECT 2.000 6.910 2.260 10.770 ;
      RECT 2.900 6.910 3.160 10.770 ;
      RECT 3.410 6.910 3.670 10.770 ;
      RECT 3.920 6.910 4.180 10.770 ;
      RECT 4.820 6.910 5.080 9.770 ;
      RECT 5.330 6.910 5.590 9.770 ;
      RECT 5.840 6.910 6.100 9.770 ;
      RECT 6.740 6.910 7.000 9.770 ;
      RECT 7.250 6.910 7.510 9.770 ;
      RECT 7.760 6.910 8.020 9.770 ;
      RECT 8.660 6.910 8.920 10.770 ;
      RECT 9.170 6.910 9.430 10.770 ;
      RECT 9.680 6.910 9.940 10.770 ;
      RECT 10.580 6.910 10.840 10.770 ;
      RECT 11.090 6.910 11.350 10.770 ;
      RECT 11.600 6.910 11.860 10.770 ;
      RECT 12.500 6.910 12.760 9.770 ;
      RECT 13.010 6.910 13.270 9.770 ;
      RECT 13.520 6.910 13.780 9.770 ;
      RECT 14.420 6.910 14.680 9.770 ;
      RECT 14.930 6.910 15.190 9.770 ;
      RECT 15.440 6.910 15.700 9.770 ;
      RECT 16.340 6.910 16.600 10.770 ;
      RECT 16.850 6.910 17.110 10.770 ;
      RECT 17.360 6.910 17.620 10.770 ;
      RECT 18.260 6.910 18.520 10.770 ;
      RECT 18.770 6.910 19.030 10.770 ;
      RECT 19.280 6.910 19.540 10.770 ;
      RECT 20.180 6.910 20.440 9.770 ;
      RECT 20.690 6.910 20.950 9.770 ;
      RECT 21.200 6.910 21.460 9.770 ;
      RECT 22.100 6.910 22.360 9.770 ;
      RECT 22.610 6.910 22.870 9.770 ;
      RECT 23.120 6.910 23.380 9.770 ;
      RECT 24.020 6.910 24.280 10.770 ;
      RECT 24.530 6.910 24.790 10.770 ;
      RECT 25.040 6.910 25.300 10.770 ;
      RECT 25.940 6.910 26.200 10.770 ;
      RECT 26.450 6.910 26.710 10.770 ;
      RECT 26.960 6.910 27.220 10.770 ;
      RECT 27.860 6.910 28.120 9.770 ;
      RECT 28.370 6.910 28.630 9.770 ;
      RECT 28.880 6.910 29.140 9.770 ;
      RECT 29.780 6.910 30.040 9.770 ;
      RECT 30.290 6.910 30.550 9.770 ;
      RECT 30.800 6.910 31.060 9.770 ;
      RECT 4.805 9.950 5.095 9.980 ;
      RECT 6.725 9.950 7.015 9.980 ;
      RECT 12.485 9.950 12.775 9.980 ;
      RECT 14.405 9.950 14.695 9.980 ;
      RECT 20.165 9.950 20.455 9.980 ;
      RECT 22.085 9.950 22.375 9.980 ;
      RECT 27.845 9.950 28.135 9.980 ;
      RECT 29.765 9.950 30.055 9.980 ;
      RECT 4.805 9.980 5.970 10.140 ;
      RECT 6.725 9.980 7.890 10.140 ;
      RECT 12.485 9.980 13.650 10.140 ;
      RECT 14.405 9.980 15.570 10.140 ;
      RECT 20.165 9.980 21.330 10.140 ;
      RECT 22.085 9.980 23.250 10.140 ;
      RECT 27.845 9.980 29.010 10.140 ;
      RECT 29.765 9.980 30.930 10.140 ;
      RECT 4.805 10.140 5.095 10.240 ;
      RECT 6.725 10.140 7.015 10.240 ;
      RECT 12.485 10.140 12.775 10.240 ;
      RECT 14.405 10.140 14.695 10.240 ;
      RECT 20.165 10.140 20.455 10.240 ;
      RECT 22.085 10.140 22.375 10.240 ;
      RECT 27.845 10.140 28.135 10.240 ;
      RECT 29.765 10.140 30.055 10.240 ;
      RECT 0.965 10.950 1.255 10.980 ;
      RECT 2.885 10.950 3.175 10.980 ;
      RECT 8.645 10.950 8.935 10.980 ;
      RECT 10.565 10.950 10.855 10.980 ;
      RECT 16.325 10.950 16.615 10.980 ;
      RECT 18.245 10.950 18.535 10.980 ;
      RECT 24.005 10.950 24.295 10.980 ;
      RECT 25.925 10.950 26.215 10.980 ;
      RECT 0.965 10.980 2.130 11.140 ;
      RECT 2.885 10.980 4.050 11.140 ;
      RECT 8.645 10.980 9.810 11.140 ;
      RECT 10.565 10.980 11.730 11.140 ;
      RECT 16.325 10.980 17.490 11.140 ;
      RECT 18.245 10.980 19.410 11.140 ;
      RECT 24.005 10.980 25.170 11.140 ;
      RECT 25.925 10.980 27.090 11.140 ;
      RECT 0.965 11.140 1.255 11.240 ;
      RECT 2.885 11.140 3.175 11.240 ;
      RECT 8.645 11.140 8.935 11.240 ;
      RECT 10.565 11.140 10.855 11.240 ;
      RECT 16.325 11.140 16.615 11.240 ;
      RECT 18.245 11.140 18.535 11.240 ;
      RECT 24.005 11.140 24.295 11.240 ;
      RECT 25.925 11.140 26.215 11.240 ;
      RECT 6.540 14.200 8.000 14.500 ;
      RECT 9.040 14.200 10.500 14.500 ;
      RECT 11.540 14.200 13.000 14.500 ;
      RECT 14.040 14.200 15.500 14.500 ;
      RECT 16.540 14.200 18.000 14.500 ;
      RECT 19.040 14.200 20.500 14.500 ;
      RECT 21.540 14.200 23.000 14.500 ;
      RECT 24.040 14.200 25.500 14.500 ;
      RECT 6.540 20.760 8.000 21.060 ;
      RECT 9.040 20.760 10.500 21.060 ;
      RECT 11.540 20.760 13.000 21.060 ;
      RECT 14.040 20.760 15.500 21.060 ;
      RECT 16.540 20.760 18.000 21.060 ;
      RECT 19.040 20.760 20.500 21.060 ;
      RECT 21.540 20.760 23.000 21.060 ;
      RECT 24.040 20.760 25.500 21.060 ;
      RECT 0.000 21.840 32.040 22.200 ;
    LAYER Metal2 ;
      RECT 4.500 2.280 4.700 5.415 ;
      RECT 5.860 2.280 6.060 5.415 ;
      RECT 8.120 2.280 8.320 5.965 ;
      RECT 10.380 2.280 10.580 5.965 ;
      RECT 11.740 2.280 11.940 5.965 ;
      RECT 14.000 2.280 14.200 6.255 ;
      RECT 16.260 2.280 16.460 5.965 ;
      RECT 17.620 2.280 17.820 5.965 ;
      RECT 19.880 2.280 20.080 5.965 ;
      RECT 22.140 2.280 22.340 5.415 ;
      RECT 23.500 2.280 23.700 5.415 ;
      RECT 25.760 2.280 25.960 4.575 ;
      RECT 28.020 2.280 28.220 3.735 ;
      RECT 3.820 2.750 4.020 4.155 ;
      RECT 7.440 2.750 7.640 3.735 ;
      RECT 9.700 2.750 9.900 4.155 ;
      RECT 13.320 2.750 13.520 3.735 ;
      RECT 15.580 2.750 15.780 4.155 ;
      RECT 19.200 2.750 19.400 3.735 ;
      RECT 21.460 2.750 21.660 4.155 ;
      RECT 25.080 2.750 25.280 3.735 ;
      RECT 27.340 2.750 27.540 3.735 ;
      RECT 27.890 4.285 28.090 7.200 ;
      RECT 28.910 4.285 29.110 7.200 ;
      RECT 29.810 4.285 30.010 7.200 ;
      RECT 30.830 4.285 31.030 7.200 ;
      RECT 1.010 5.125 1.210 7.200 ;
      RECT 2.030 5.125 2.230 7.200 ;
      RECT 2.930 5.125 3.130 7.200 ;
      RECT 3.950 5.125 4.150 7.200 ;
      RECT 24.050 5.125 24.250 7.200 ;
      RECT 25.070 5.125 25.270 7.200 ;
      RECT 25.970 5.125 26.170 7.200 ;
      RECT 26.990 5.125 27.190 7.200 ;
      RECT 4.850 5.965 5.050 7.200 ;
      RECT 5.870 5.965 6.070 7.200 ;
      RECT 6.770 5.965 6.970 7.200 ;
      RECT 7.790 5.965 8.320 6.255 ;
      RECT 8.690 5.965 8.890 7.200 ;
      RECT 9.710 5.965 9.910 7.200 ;
      RECT 10.380 5.965 10.810 6.255 ;
      RECT 11.630 5.965 11.940 6.255 ;
      RECT 12.530 5.965 12.730 7.200 ;
      RECT 13.550 5.965 13.750 7.200 ;
      RECT 14.450 5.965 14.650 7.200 ;
      RECT 15.470 5.965 15.670 7.200 ;
      RECT 16.260 5.965 16.570 6.255 ;
      RECT 17.390 5.965 17.820 6.255 ;
      RECT 18.290 5.965 18.490 7.200 ;
      RECT 19.310 5.965 19.510 7.200 ;
      RECT 19.880 5.965 20.410 6.255 ;
      RECT 21.230 5.965 21.430 7.200 ;
      RECT 22.130 5.965 22.330 7.200 ;
      RECT 23.150 5.965 23.350 7.200 ;
      RECT 7.790 6.255 7.990 7.200 ;
      RECT 10.610 6.255 10.810 7.200 ;
      RECT 11.630 6.255 11.830 7.200 ;
      RECT 16.370 6.255 16.570 7.200 ;
      RECT 17.390 6.255 17.590 7.200 ;
      RECT 20.210 6.255 20.410 7.200 ;
      RECT 5.360 9.480 5.560 13.195 ;
      RECT 7.280 9.480 7.480 12.355 ;
      RECT 13.040 9.480 13.240 11.935 ;
      RECT 14.960 9.480 15.160 12.905 ;
      RECT 20.720 9.480 20.920 13.195 ;
      RECT 22.640 9.480 22.840 12.355 ;
      RECT 28.400 9.480 28.600 13.615 ;
      RECT 30.320 9.480 30.520 12.775 ;
      RECT 4.850 9.950 5.050 12.355 ;
      RECT 6.770 9.950 6.970 12.905 ;
      RECT 12.530 9.950 12.730 13.195 ;
      RECT 14.450 9.950 14.650 11.935 ;
      RECT 20.210 9.950 20.410 12.355 ;
      RECT 22.130 9.950 22.330 13.195 ;
      RECT 27.890 9.950 28.090 12.775 ;
      RECT 29.810 9.950 30.010 13.615 ;
      RECT 1.520 10.480 1.720 13.195 ;
      RECT 3.440 10.480 3.640 12.355 ;
      RECT 9.200 10.480 9.400 11.935 ;
      RECT 11.120 10.480 11.320 13.195 ;
      RECT 16.880 10.480 17.080 13.195 ;
      RECT 18.800 10.480 19.000 12.355 ;
      RECT 24.560 10.480 24.760 13.615 ;
      RECT 26.480 10.480 26.680 12.775 ;
      RECT 1.010 10.950 1.210 13.615 ;
      RECT 2.930 10.950 3.130 12.775 ;
      RECT 8.690 10.950 8.890 12.355 ;
      RECT 10.610 10.950 10.810 13.195 ;
      RECT 16.370 10.950 16.570 13.195 ;
      RECT 18.290 10.950 18.490 11.935 ;
      RECT 24.050 10.950 24.250 12.355 ;
      RECT 25.970 10.950 26.170 13.195 ;
      RECT 11.835 11.645 12.035 14.495 ;
      RECT 9.885 12.065 10.085 14.495 ;
      RECT 19.485 12.065 19.685 14.495 ;
      RECT 25.235 12.485 25.435 14.495 ;
      RECT 6.585 12.905 6.970 13.195 ;
      RECT 14.960 12.905 15.435 13.195 ;
      RECT 17.335 12.905 17.535 14.495 ;
      RECT 6.585 13.195 6.785 14.495 ;
      RECT 15.235 13.195 15.435 14.495 ;
      RECT 21.585 13.325 21.785 14.495 ;
    LAYER Metal3 ;
      RECT 25.715 4.330 31.075 4.530 ;
      RECT 0.965 5.170 6.105 5.370 ;
      RECT 22.095 5.170 27.235 5.370 ;
      RECT 4.805 6.010 8.365 6.210 ;
      RECT 8.645 6.010 11.985 6.210 ;
      RECT 12.485 6.010 15.715 6.210 ;
      RECT 16.215 6.010 19.555 6.210 ;
      RECT 19.835 6.010 23.395 6.210 ;
      RECT 9.155 11.690 18.535 11.890 ;
      RECT 3.395 12.110 10.130 12.310 ;
      RECT 18.755 12.110 24.295 12.310 ;
      RECT 1.475 12.950 10.855 13.150 ;
      RECT 11.075 12.950 16.615 13.150 ;
      RECT 16.835 12.950 26.215 13.150 ;
  END
END cml_dco4

END LIBRARY
