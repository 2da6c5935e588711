VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_mux2fb
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_mux2fb 0 0 ;
  SIZE 12.840 BY 24.880 ;
  SYMMETRY X Y ;
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.885 16.110 3.925 16.310 ;
    END
  END AN
  PIN AP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.965 16.110 2.005 16.310 ;
    END
  END AP
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.725 16.110 7.765 16.310 ;
    END
  END BN
  PIN BP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.805 16.110 5.845 16.310 ;
    END
  END BP
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.725 9.590 5.765 9.790 ;
    END
  END SN
  PIN SP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.805 9.590 3.845 9.790 ;
    END
  END SP
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.235 3.490 5.275 3.690 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.110 23.445 12.730 24.880 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 12.840 0.360 ;
    END
  END VSS
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.475 16.950 10.855 17.150 ;
    END
  END ZN
  PIN ZP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.395 16.530 11.365 16.730 ;
    END
  END ZP
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 12.840 0.360 ;
      RECT 0.000 0.360 0.360 24.520 ;
      RECT 4.250 0.360 4.510 2.570 ;
      RECT 5.610 0.360 5.870 2.570 ;
      RECT 6.970 0.360 7.230 2.570 ;
      RECT 8.330 0.360 8.590 2.570 ;
      RECT 12.480 0.360 12.840 24.520 ;
      RECT 4.930 1.210 5.190 2.570 ;
      RECT 6.290 1.210 6.550 2.570 ;
      RECT 7.650 1.210 7.910 2.570 ;
      RECT 4.235 2.750 4.525 2.780 ;
      RECT 4.235 2.780 8.460 2.940 ;
      RECT 4.235 2.940 4.525 3.040 ;
      RECT 6.860 4.740 7.820 5.040 ;
      RECT 8.860 4.740 9.820 5.040 ;
      RECT 2.820 4.810 3.080 8.670 ;
      RECT 3.330 4.810 3.590 8.670 ;
      RECT 3.840 4.810 4.100 8.670 ;
      RECT 4.740 4.810 5.000 8.670 ;
      RECT 5.250 4.810 5.510 8.670 ;
      RECT 5.760 4.810 6.020 8.670 ;
      RECT 6.860 5.800 7.820 6.100 ;
      RECT 8.860 5.800 9.820 6.100 ;
      RECT 2.805 8.850 3.095 8.880 ;
      RECT 4.725 8.850 5.015 8.880 ;
      RECT 2.805 8.880 3.970 9.040 ;
      RECT 4.725 8.880 5.890 9.040 ;
      RECT 2.805 9.040 3.095 9.140 ;
      RECT 4.725 9.040 5.015 9.140 ;
      RECT 0.980 11.330 1.240 15.190 ;
      RECT 1.490 11.330 1.750 15.190 ;
      RECT 2.000 11.330 2.260 15.190 ;
      RECT 2.900 11.330 3.160 15.190 ;
      RECT 3.410 11.330 3.670 15.190 ;
      RECT 3.920 11.330 4.180 15.190 ;
      RECT 4.820 11.330 5.080 15.190 ;
      RECT 5.330 11.330 5.590 15.190 ;
      RECT 5.840 11.330 6.100 15.190 ;
      RECT 6.740 11.330 7.000 15.190 ;
      RECT 7.250 11.330 7.510 15.190 ;
      RECT 7.760 11.330 8.020 15.190 ;
      RECT 8.660 11.330 8.920 13.190 ;
      RECT 9.170 11.330 9.430 13.190 ;
      RECT 9.680 11.330 9.940 13.190 ;
      RECT 10.580 11.330 10.840 13.190 ;
      RECT 11.090 11.330 11.350 13.190 ;
      RECT 11.600 11.330 11.860 13.190 ;
      RECT 8.645 13.370 8.935 13.400 ;
      RECT 10.565 13.370 10.855 13.400 ;
      RECT 8.645 13.400 9.810 13.560 ;
      RECT 10.565 13.400 11.730 13.560 ;
      RECT 8.645 13.560 8.935 13.660 ;
      RECT 10.565 13.560 10.855 13.660 ;
      RECT 0.965 15.370 1.255 15.400 ;
      RECT 2.885 15.370 3.175 15.400 ;
      RECT 4.805 15.370 5.095 15.400 ;
      RECT 6.725 15.370 7.015 15.400 ;
      RECT 0.965 15.400 2.130 15.560 ;
      RECT 2.885 15.400 4.050 15.560 ;
      RECT 4.805 15.400 5.970 15.560 ;
      RECT 6.725 15.400 7.890 15.560 ;
      RECT 0.965 15.560 1.255 15.660 ;
      RECT 2.885 15.560 3.175 15.660 ;
      RECT 4.805 15.560 5.095 15.660 ;
      RECT 6.725 15.560 7.015 15.660 ;
      RECT 4.440 17.780 5.900 18.080 ;
      RECT 6.940 17.780 8.400 18.080 ;
      RECT 4.440 23.440 5.900 23.740 ;
      RECT 6.940 23.440 8.400 23.740 ;
      RECT 0.000 24.520 12.840 24.880 ;
    LAYER Metal2 ;
      RECT 4.960 2.280 5.160 3.865 ;
      RECT 6.320 2.280 6.520 4.155 ;
      RECT 7.680 2.280 7.880 3.865 ;
      RECT 4.280 2.750 4.480 3.735 ;
      RECT 2.850 3.865 3.050 5.100 ;
      RECT 3.870 3.865 4.070 5.100 ;
      RECT 4.770 3.865 5.160 4.155 ;
      RECT 5.790 3.865 5.990 5.100 ;
      RECT 7.555 3.865 7.880 4.155 ;
      RECT 9.555 3.865 9.755 5.035 ;
      RECT 4.770 4.155 4.970 5.100 ;
      RECT 7.555 4.155 7.755 5.035 ;
      RECT 7.305 5.805 7.505 10.255 ;
      RECT 9.205 5.805 9.405 10.675 ;
      RECT 3.360 8.380 3.560 10.675 ;
      RECT 5.280 8.380 5.480 10.675 ;
      RECT 2.850 8.850 3.050 9.835 ;
      RECT 4.770 8.850 4.970 9.835 ;
      RECT 8.690 9.965 8.890 11.620 ;
      RECT 9.710 9.965 9.910 11.620 ;
      RECT 1.010 10.385 1.210 11.620 ;
      RECT 2.030 10.385 2.230 11.620 ;
      RECT 2.930 10.385 3.130 11.620 ;
      RECT 3.950 10.385 4.150 11.620 ;
      RECT 4.850 10.385 5.050 11.620 ;
      RECT 5.870 10.385 6.070 11.620 ;
      RECT 6.770 10.385 6.970 11.620 ;
      RECT 7.790 10.385 7.990 11.620 ;
      RECT 10.610 10.385 10.810 11.620 ;
      RECT 11.630 10.385 11.830 11.620 ;
      RECT 9.200 12.900 9.400 17.195 ;
      RECT 11.120 12.900 11.320 16.775 ;
      RECT 8.690 13.370 8.890 16.775 ;
      RECT 10.610 13.370 10.810 17.195 ;
      RECT 1.520 14.900 1.720 17.195 ;
      RECT 3.440 14.900 3.640 16.775 ;
      RECT 5.360 14.900 5.560 16.905 ;
      RECT 7.280 14.900 7.480 16.775 ;
      RECT 1.010 15.370 1.210 16.355 ;
      RECT 2.930 15.370 3.130 16.355 ;
      RECT 4.850 15.370 5.050 16.355 ;
      RECT 6.770 15.370 6.970 16.355 ;
      RECT 7.985 16.485 8.185 18.075 ;
      RECT 5.360 16.905 5.835 17.195 ;
      RECT 5.635 17.195 5.835 18.075 ;
    LAYER Metal3 ;
      RECT 2.805 3.910 9.800 4.110 ;
      RECT 7.260 10.010 9.955 10.210 ;
      RECT 0.965 10.430 4.195 10.630 ;
      RECT 4.805 10.430 8.035 10.630 ;
      RECT 9.160 10.430 11.875 10.630 ;
  END
END cml_mux2fb

END LIBRARY
