VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_mux2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_mux2 0 0 ;
  SIZE 9.000 BY 24.980 ;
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
        RECT 6.725 16.950 7.765 17.150 ;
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
        RECT 4.805 9.590 5.845 9.790 ;
    END
  END SN
  PIN SP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.885 9.590 3.925 9.790 ;
    END
  END SP
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.315 3.490 3.355 3.690 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.110 23.545 8.890 24.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 9.000 0.360 ;
    END
  END VSS
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.475 16.950 5.605 17.150 ;
    END
  END ZN
  PIN ZP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.395 16.530 7.525 16.730 ;
    END
  END ZP
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 9.000 0.360 ;
      RECT 0.000 0.360 0.360 24.620 ;
      RECT 2.330 0.360 2.590 2.570 ;
      RECT 3.690 0.360 3.950 2.570 ;
      RECT 5.050 0.360 5.310 2.570 ;
      RECT 6.410 0.360 6.670 2.570 ;
      RECT 8.640 0.360 9.000 24.620 ;
      RECT 3.010 1.210 3.270 2.570 ;
      RECT 4.370 1.210 4.630 2.570 ;
      RECT 5.730 1.210 5.990 2.570 ;
      RECT 2.315 2.750 2.605 2.780 ;
      RECT 2.315 2.780 6.540 2.940 ;
      RECT 2.315 2.940 2.605 3.040 ;
      RECT 2.900 4.810 3.160 8.670 ;
      RECT 3.410 4.810 3.670 8.670 ;
      RECT 3.920 4.810 4.180 8.670 ;
      RECT 4.820 4.810 5.080 8.670 ;
      RECT 5.330 4.810 5.590 8.670 ;
      RECT 5.840 4.810 6.100 8.670 ;
      RECT 2.885 8.850 3.175 8.880 ;
      RECT 4.805 8.850 5.095 8.880 ;
      RECT 2.885 8.880 4.050 9.040 ;
      RECT 4.805 8.880 5.970 9.040 ;
      RECT 2.885 9.040 3.175 9.140 ;
      RECT 4.805 9.040 5.095 9.140 ;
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
      RECT 2.520 17.780 3.980 18.080 ;
      RECT 5.020 17.780 6.480 18.080 ;
      RECT 2.520 23.540 3.980 23.840 ;
      RECT 5.020 23.540 6.480 23.840 ;
      RECT 0.000 24.620 9.000 24.980 ;
    LAYER Metal2 ;
      RECT 3.040 2.280 3.240 3.865 ;
      RECT 4.400 2.280 4.600 4.155 ;
      RECT 5.760 2.280 5.960 3.865 ;
      RECT 2.360 2.750 2.560 3.735 ;
      RECT 2.930 3.865 3.240 4.155 ;
      RECT 3.950 3.865 4.150 5.100 ;
      RECT 4.850 3.865 5.050 5.100 ;
      RECT 5.760 3.865 6.070 4.155 ;
      RECT 2.930 4.155 3.130 5.100 ;
      RECT 5.870 4.155 6.070 5.100 ;
      RECT 3.440 8.380 3.640 10.675 ;
      RECT 5.360 8.380 5.560 10.675 ;
      RECT 2.930 8.850 3.130 9.835 ;
      RECT 4.850 8.850 5.050 9.835 ;
      RECT 1.010 10.385 1.210 11.620 ;
      RECT 2.030 10.385 2.230 11.620 ;
      RECT 2.930 10.385 3.130 11.620 ;
      RECT 3.950 10.385 4.150 11.620 ;
      RECT 4.850 10.385 5.050 11.620 ;
      RECT 5.870 10.385 6.070 11.620 ;
      RECT 6.770 10.385 6.970 11.620 ;
      RECT 7.790 10.385 7.990 11.620 ;
      RECT 1.520 14.900 1.720 17.195 ;
      RECT 3.440 14.900 3.640 16.775 ;
      RECT 5.360 14.900 5.560 17.195 ;
      RECT 7.280 14.900 7.480 16.775 ;
      RECT 1.010 15.370 1.210 16.355 ;
      RECT 2.930 15.370 3.130 16.355 ;
      RECT 4.850 15.370 5.050 16.355 ;
      RECT 6.770 15.370 6.970 17.195 ;
      RECT 6.065 16.485 6.265 18.075 ;
      RECT 2.565 16.905 2.765 18.075 ;
    LAYER Metal3 ;
      RECT 2.885 3.910 6.115 4.110 ;
      RECT 0.965 10.430 4.195 10.630 ;
      RECT 4.805 10.430 8.035 10.630 ;
  END
END cml_mux2

END LIBRARY
