VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_dffm
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_dffm 0 0 ;
  SIZE 17.675 BY 33.285 ;
  SYMMETRY X Y ;
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.580 11.590 8.620 11.790 ;
    END
  END CKN
  PIN CKP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.640 11.590 10.680 11.790 ;
    END
  END CKP
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.880 20.110 4.920 20.310 ;
    END
  END DN
  PIN DP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.960 20.110 3.000 20.310 ;
    END
  END DP
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.310 20.950 14.280 21.150 ;
    END
  END QN
  PIN QP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.800 21.370 16.200 21.570 ;
    END
  END QP
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.150 3.490 8.190 3.690 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.110 32.180 17.565 33.285 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 17.675 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 17.675 0.360 ;
      RECT 0.000 0.360 0.360 32.925 ;
      RECT 7.165 0.360 7.425 2.570 ;
      RECT 8.525 0.360 8.785 2.570 ;
      RECT 9.885 0.360 10.145 2.570 ;
      RECT 11.245 0.360 11.505 2.570 ;
      RECT 17.315 0.360 17.675 32.925 ;
      RECT 7.845 1.210 8.105 2.570 ;
      RECT 9.205 1.210 9.465 2.570 ;
      RECT 10.565 1.210 10.825 2.570 ;
      RECT 7.150 2.750 7.440 2.780 ;
      RECT 7.150 2.780 11.375 2.940 ;
      RECT 7.150 2.940 7.440 3.040 ;
      RECT 7.595 4.810 7.855 10.670 ;
      RECT 8.175 4.810 8.435 10.670 ;
      RECT 8.755 4.810 9.015 10.670 ;
      RECT 9.655 4.810 9.915 10.670 ;
      RECT 10.235 4.810 10.495 10.670 ;
      RECT 10.815 4.810 11.075 10.670 ;
      RECT 7.580 10.850 7.870 10.880 ;
      RECT 9.640 10.850 9.930 10.880 ;
      RECT 7.580 10.880 8.885 11.040 ;
      RECT 9.640 10.880 10.945 11.040 ;
      RECT 7.580 11.040 7.870 11.140 ;
      RECT 9.640 11.040 9.930 11.140 ;
      RECT 1.975 13.330 2.235 16.190 ;
      RECT 2.485 13.330 2.745 16.190 ;
      RECT 2.995 13.330 3.255 16.190 ;
      RECT 3.895 13.330 4.155 16.190 ;
      RECT 4.405 13.330 4.665 16.190 ;
      RECT 4.915 13.330 5.175 16.190 ;
      RECT 5.815 13.330 6.075 19.190 ;
      RECT 6.325 13.330 6.585 19.190 ;
      RECT 6.835 13.330 7.095 19.190 ;
      RECT 7.735 13.330 7.995 19.190 ;
      RECT 8.245 13.330 8.505 19.190 ;
      RECT 8.755 13.330 9.015 19.190 ;
      RECT 9.655 13.330 9.915 17.190 ;
      RECT 10.165 13.330 10.425 17.190 ;
      RECT 10.675 13.330 10.935 17.190 ;
      RECT 11.575 13.330 11.835 17.190 ;
      RECT 12.085 13.330 12.345 17.190 ;
      RECT 12.595 13.330 12.855 17.190 ;
      RECT 13.495 13.330 13.755 17.690 ;
      RECT 14.005 13.330 14.265 17.690 ;
      RECT 14.515 13.330 14.775 17.690 ;
      RECT 15.415 13.330 15.675 17.690 ;
      RECT 15.925 13.330 16.185 17.690 ;
      RECT 16.435 13.330 16.695 17.690 ;
      RECT 1.960 16.370 2.250 16.400 ;
      RECT 3.880 16.370 4.170 16.400 ;
      RECT 1.960 16.400 3.125 16.560 ;
      RECT 3.880 16.400 5.045 16.560 ;
      RECT 1.960 16.560 2.250 16.660 ;
      RECT 3.880 16.560 4.170 16.660 ;
      RECT 9.640 17.370 9.930 17.400 ;
      RECT 11.560 17.370 11.850 17.400 ;
      RECT 9.640 17.400 10.805 17.560 ;
      RECT 11.560 17.400 12.725 17.560 ;
      RECT 9.640 17.560 9.930 17.660 ;
      RECT 11.560 17.560 11.850 17.660 ;
      RECT 13.480 17.870 13.770 17.900 ;
      RECT 15.400 17.870 15.690 17.900 ;
      RECT 13.480 17.900 14.645 18.060 ;
      RECT 15.400 17.900 16.565 18.060 ;
      RECT 13.480 18.060 13.770 18.160 ;
      RECT 15.400 18.060 15.690 18.160 ;
      RECT 5.800 19.370 6.090 19.400 ;
      RECT 7.720 19.370 8.010 19.400 ;
      RECT 5.800 19.400 6.965 19.560 ;
      RECT 7.720 19.400 8.885 19.560 ;
      RECT 5.800 19.560 6.090 19.660 ;
      RECT 7.720 19.560 8.010 19.660 ;
      RECT 4.605 23.040 5.565 23.340 ;
      RECT 6.605 23.040 7.565 23.340 ;
      RECT 8.605 23.040 10.065 23.340 ;
      RECT 11.105 23.040 12.065 23.340 ;
      RECT 13.105 23.040 14.065 23.340 ;
      RECT 8.605 27.600 10.065 27.900 ;
      RECT 4.605 30.600 5.565 30.900 ;
      RECT 6.605 30.600 7.565 30.900 ;
      RECT 11.105 30.600 12.065 30.900 ;
      RECT 13.105 30.600 14.065 30.900 ;
      RECT 0.000 32.925 17.675 33.285 ;
    LAYER Metal2 ;
      RECT 7.875 2.280 8.075 3.865 ;
      RECT 9.235 2.280 9.435 4.155 ;
      RECT 10.595 2.280 10.795 3.865 ;
      RECT 7.195 2.750 7.395 3.735 ;
      RECT 7.625 3.865 8.075 4.155 ;
      RECT 8.785 3.865 8.985 5.100 ;
      RECT 9.685 3.865 9.885 5.100 ;
      RECT 10.595 3.865 11.045 4.155 ;
      RECT 7.625 4.155 7.825 5.100 ;
      RECT 10.845 4.155 11.045 5.100 ;
      RECT 8.205 10.380 8.405 12.675 ;
      RECT 10.265 10.380 10.465 12.675 ;
      RECT 7.625 10.850 7.825 11.835 ;
      RECT 9.685 10.850 9.885 11.835 ;
      RECT 2.005 12.385 2.205 13.620 ;
      RECT 3.025 12.385 3.225 13.620 ;
      RECT 3.925 12.385 4.125 13.620 ;
      RECT 4.945 12.385 5.145 13.620 ;
      RECT 5.845 12.385 6.045 13.620 ;
      RECT 6.865 12.385 7.065 13.620 ;
      RECT 7.765 12.385 7.965 13.620 ;
      RECT 8.785 12.385 8.985 13.620 ;
      RECT 9.685 12.385 9.885 13.620 ;
      RECT 10.705 12.385 10.905 13.620 ;
      RECT 11.605 12.385 11.805 13.620 ;
      RECT 12.625 12.385 12.825 13.620 ;
      RECT 13.525 12.385 13.725 13.620 ;
      RECT 14.545 12.385 14.745 13.620 ;
      RECT 15.445 12.385 15.645 13.620 ;
      RECT 16.465 12.385 16.665 13.620 ;
      RECT 2.515 15.900 2.715 22.035 ;
      RECT 4.435 15.900 4.635 20.775 ;
      RECT 2.005 16.370 2.205 20.355 ;
      RECT 3.925 16.370 4.125 20.355 ;
      RECT 10.195 16.900 10.395 22.035 ;
      RECT 12.115 16.900 12.315 20.775 ;
      RECT 9.685 17.370 9.885 20.775 ;
      RECT 11.605 17.370 11.805 22.035 ;
      RECT 14.035 17.400 14.235 21.195 ;
      RECT 15.955 17.400 16.155 21.615 ;
      RECT 13.525 17.870 13.725 20.775 ;
      RECT 15.445 17.870 15.645 22.035 ;
      RECT 6.355 18.900 6.555 21.195 ;
      RECT 8.275 18.900 8.475 21.615 ;
      RECT 5.845 19.370 6.045 21.615 ;
      RECT 7.765 19.370 7.965 21.195 ;
      RECT 7.050 20.485 7.250 23.335 ;
      RECT 11.150 20.905 11.350 23.335 ;
      RECT 13.150 21.325 13.350 23.335 ;
      RECT 5.150 21.745 5.350 23.335 ;
      RECT 1.005 22.165 1.205 31.775 ;
      RECT 9.000 22.165 9.200 23.335 ;
      RECT 9.235 27.605 9.435 32.180 ;
      RECT 4.985 30.605 5.185 32.180 ;
      RECT 6.985 30.605 7.185 32.180 ;
      RECT 11.500 30.605 11.700 31.775 ;
      RECT 13.500 30.605 13.700 31.775 ;
    LAYER Metal3 ;
      RECT 7.580 3.910 11.090 4.110 ;
      RECT 1.960 12.430 9.030 12.630 ;
      RECT 9.640 12.430 16.710 12.630 ;
      RECT 4.390 20.530 13.770 20.730 ;
      RECT 2.470 21.790 15.690 21.990 ;
      RECT 0.960 22.210 9.245 22.410 ;
      RECT 0.960 31.530 13.745 31.730 ;
  END
END cml_dffm

END LIBRARY
