VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_latch 0 0 ;
  SIZE 9.000 BY 25.820 ;
  SYMMETRY X Y ;
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.805 10.010 5.845 10.210 ;
    END
  END CKN
  PIN CKP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.885 9.590 3.925 9.790 ;
    END
  END CKP
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.885 16.950 3.925 17.150 ;
    END
  END DN
  PIN DP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.965 16.530 2.005 16.730 ;
    END
  END DP
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.475 17.790 7.015 17.990 ;
    END
  END QN
  PIN QP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.395 17.370 7.525 17.570 ;
    END
  END QP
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
        RECT 0.000 24.385 9.000 25.820 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 9.000 0.360 ;
      RECT 0.000 0.360 0.360 25.460 ;
      RECT 2.330 0.360 2.590 2.570 ;
      RECT 3.690 0.360 3.950 2.570 ;
      RECT 5.050 0.360 5.310 2.570 ;
      RECT 6.410 0.360 6.670 2.570 ;
      RECT 8.640 0.360 9.000 25.460 ;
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
      RECT 0.980 11.750 1.240 14.610 ;
      RECT 1.490 11.750 1.750 14.610 ;
      RECT 2.000 11.750 2.260 14.610 ;
      RECT 2.900 11.750 3.160 14.610 ;
      RECT 3.410 11.750 3.670 14.610 ;
      RECT 3.920 11.750 4.180 14.610 ;
      RECT 4.820 11.750 5.080 15.610 ;
      RECT 5.330 11.750 5.590 15.610 ;
      RECT 5.840 11.750 6.100 15.610 ;
      RECT 6.740 11.750 7.000 15.610 ;
      RECT 7.250 11.750 7.510 15.610 ;
      RECT 7.760 11.750 8.020 15.610 ;
      RECT 0.965 14.790 1.255 14.820 ;
      RECT 2.885 14.790 3.175 14.820 ;
      RECT 0.965 14.820 2.130 14.980 ;
      RECT 2.885 14.820 4.050 14.980 ;
      RECT 0.965 14.980 1.255 15.080 ;
      RECT 2.885 14.980 3.175 15.080 ;
      RECT 4.805 15.790 5.095 15.820 ;
      RECT 6.725 15.790 7.015 15.820 ;
      RECT 4.805 15.820 5.970 15.980 ;
      RECT 6.725 15.820 7.890 15.980 ;
      RECT 4.805 15.980 5.095 16.080 ;
      RECT 6.725 15.980 7.015 16.080 ;
      RECT 2.520 18.620 3.980 18.920 ;
      RECT 5.020 18.620 6.480 18.920 ;
      RECT 2.520 24.380 3.980 24.680 ;
      RECT 5.020 24.380 6.480 24.680 ;
      RECT 0.000 25.460 9.000 25.820 ;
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
      RECT 5.360 8.380 5.560 11.095 ;
      RECT 2.930 8.850 3.130 9.835 ;
      RECT 4.850 8.850 5.050 10.255 ;
      RECT 1.010 10.385 1.210 12.040 ;
      RECT 2.030 10.385 2.230 12.040 ;
      RECT 2.930 10.385 3.130 12.040 ;
      RECT 3.950 10.385 4.150 12.040 ;
      RECT 4.850 10.805 5.050 12.040 ;
      RECT 5.870 10.805 6.070 12.040 ;
      RECT 6.770 10.805 6.970 12.040 ;
      RECT 7.790 10.805 7.990 12.040 ;
      RECT 1.520 14.320 1.720 18.035 ;
      RECT 3.440 14.320 3.640 17.615 ;
      RECT 1.010 14.790 1.210 16.775 ;
      RECT 2.930 14.790 3.130 17.195 ;
      RECT 5.360 15.320 5.560 18.035 ;
      RECT 7.280 15.320 7.480 17.615 ;
      RECT 4.850 15.790 5.050 17.615 ;
      RECT 6.770 15.790 6.970 18.035 ;
      RECT 6.065 17.325 6.265 18.915 ;
      RECT 2.565 17.745 2.765 18.915 ;
    LAYER Metal3 ;
      RECT 2.885 3.910 6.115 4.110 ;
      RECT 0.965 10.430 4.195 10.630 ;
      RECT 4.805 10.850 8.035 11.050 ;
  END
END cml_latch

END LIBRARY
