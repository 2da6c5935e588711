VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_bbpd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_bbpd 0 0 ;
  SIZE 79.955 BY 36.305 ;
  SYMMETRY X Y ;
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.000 12.950 51.090 13.150 ;
    END
  END CKN
  PIN CKP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.920 12.530 49.170 12.730 ;
    END
  END CKP
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.720 21.990 35.730 22.190 ;
    END
  END DN
  PIN DP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.800 22.410 33.810 22.610 ;
    END
  END DP
  PIN EN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.515 26.610 76.560 26.810 ;
    END
  END EN
  PIN EP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.465 24.930 78.480 25.130 ;
    END
  END EP
  PIN LN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 57.765 27.030 68.880 27.230 ;
    END
  END LN
  PIN LP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 61.315 25.770 70.800 25.970 ;
    END
  END LP
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.300 3.490 61.410 3.690 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.110 35.200 79.845 36.305 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 79.955 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 79.955 0.360 ;
      RECT 0.000 0.360 0.360 35.945 ;
      RECT 16.315 0.360 16.575 2.570 ;
      RECT 17.675 0.360 17.935 2.570 ;
      RECT 19.035 0.360 19.295 2.570 ;
      RECT 20.395 0.360 20.655 2.570 ;
      RECT 21.295 0.360 21.555 2.570 ;
      RECT 22.655 0.360 22.915 2.570 ;
      RECT 24.015 0.360 24.275 2.570 ;
      RECT 25.375 0.360 25.635 2.570 ;
      RECT 26.275 0.360 26.535 2.570 ;
      RECT 27.635 0.360 27.895 2.570 ;
      RECT 28.995 0.360 29.255 2.570 ;
      RECT 30.355 0.360 30.615 2.570 ;
      RECT 31.255 0.360 31.515 2.570 ;
      RECT 32.615 0.360 32.875 2.570 ;
      RECT 33.975 0.360 34.235 2.570 ;
      RECT 35.335 0.360 35.595 2.570 ;
      RECT 36.235 0.360 36.495 2.570 ;
      RECT 37.595 0.360 37.855 2.570 ;
      RECT 38.955 0.360 39.215 2.570 ;
      RECT 40.315 0.360 40.575 2.570 ;
      RECT 41.215 0.360 41.475 2.570 ;
      RECT 42.575 0.360 42.835 2.570 ;
      RECT 43.935 0.360 44.195 2.570 ;
      RECT 45.295 0.360 45.555 2.570 ;
      RECT 46.195 0.360 46.455 2.570 ;
      RECT 47.555 0.360 47.815 2.570 ;
      RECT 48.915 0.360 49.175 2.570 ;
      RECT 50.275 0.360 50.535 2.570 ;
      RECT 51.175 0.360 51.435 2.570 ;
      RECT 52.535 0.360 52.795 2.570 ;
      RECT 53.895 0.360 54.155 2.570 ;
      RECT 55.255 0.360 55.515 2.570 ;
      RECT 56.155 0.360 56.415 2.570 ;
      RECT 57.515 0.360 57.775 2.570 ;
      RECT 58.875 0.360 59.135 2.570 ;
      RECT 60.235 0.360 60.495 2.570 ;
      RECT 61.135 0.360 61.395 2.570 ;
      RECT 62.495 0.360 62.755 2.570 ;
      RECT 63.855 0.360 64.115 2.570 ;
      RECT 65.215 0.360 65.475 2.570 ;
      RECT 79.595 0.360 79.955 35.945 ;
      RECT 16.995 1.210 17.255 2.570 ;
      RECT 18.355 1.210 18.615 2.570 ;
      RECT 19.715 1.210 19.975 2.570 ;
      RECT 21.975 1.210 22.235 2.570 ;
      RECT 23.335 1.210 23.595 2.570 ;
      RECT 24.695 1.210 24.955 2.570 ;
      RECT 26.955 1.210 27.215 2.570 ;
      RECT 28.315 1.210 28.575 2.570 ;
      RECT 29.675 1.210 29.935 2.570 ;
      RECT 31.935 1.210 32.195 2.570 ;
      RECT 33.295 1.210 33.555 2.570 ;
      RECT 34.655 1.210 34.915 2.570 ;
      RECT 36.915 1.210 37.175 2.570 ;
      RECT 38.275 1.210 38.535 2.570 ;
      RECT 39.635 1.210 39.895 2.570 ;
      RECT 41.895 1.210 42.155 2.570 ;
      RECT 43.255 1.210 43.515 2.570 ;
      RECT 44.615 1.210 44.875 2.570 ;
      RECT 46.875 1.210 47.135 2.570 ;
      RECT 48.235 1.210 48.495 2.570 ;
      RECT 49.595 1.210 49.855 2.570 ;
      RECT 51.855 1.210 52.115 2.570 ;
      RECT 53.215 1.210 53.475 2.570 ;
      RECT 54.575 1.210 54.835 2.570 ;
      RECT 56.835 1.210 57.095 2.570 ;
      RECT 58.195 1.210 58.455 2.570 ;
      RECT 59.555 1.210 59.815 2.570 ;
      RECT 61.815 1.210 62.075 2.570 ;
      RECT 63.175 1.210 63.435 2.570 ;
      RECT 64.535 1.210 64.795 2.570 ;
      RECT 16.300 2.750 16.590 2.780 ;
      RECT 21.280 2.750 21.570 2.780 ;
      RECT 26.260 2.750 26.550 2.780 ;
      RECT 31.240 2.750 31.530 2.780 ;
      RECT 36.220 2.750 36.510 2.780 ;
      RECT 41.200 2.750 41.490 2.780 ;
      RECT 46.180 2.750 46.470 2.780 ;
      RECT 51.160 2.750 51.450 2.780 ;
      RECT 56.140 2.750 56.430 2.780 ;
      RECT 61.120 2.750 61.410 2.780 ;
      RECT 16.300 2.780 20.525 2.940 ;
      RECT 21.280 2.780 25.505 2.940 ;
      RECT 26.260 2.780 30.485 2.940 ;
      RECT 31.240 2.780 35.465 2.940 ;
      RECT 36.220 2.780 40.445 2.940 ;
      RECT 41.200 2.780 45.425 2.940 ;
      RECT 46.180 2.780 50.405 2.940 ;
      RECT 51.160 2.780 55.385 2.940 ;
      RECT 56.140 2.780 60.365 2.940 ;
      RECT 61.120 2.780 65.345 2.940 ;
      RECT 16.300 2.940 16.590 3.040 ;
      RECT 21.280 2.940 21.570 3.040 ;
      RECT 26.260 2.940 26.550 3.040 ;
      RECT 31.240 2.940 31.530 3.040 ;
      RECT 36.220 2.940 36.510 3.040 ;
      RECT 41.200 2.940 41.490 3.040 ;
      RECT 46.180 2.940 46.470 3.040 ;
      RECT 51.160 2.940 51.450 3.040 ;
      RECT 56.140 2.940 56.430 3.040 ;
      RECT 61.120 2.940 61.410 3.040 ;
      RECT 22.015 7.750 22.275 11.610 ;
      RECT 22.525 7.750 22.785 11.610 ;
      RECT 23.035 7.750 23.295 11.610 ;
      RECT 23.935 7.750 24.195 11.610 ;
      RECT 24.445 7.750 24.705 11.610 ;
      RECT 24.955 7.750 25.215 11.610 ;
      RECT 25.855 7.750 26.115 11.610 ;
      RECT 26.365 7.750 26.625 11.610 ;
      RECT 26.875 7.750 27.135 11.610 ;
      RECT 27.775 7.750 28.035 11.610 ;
      RECT 28.285 7.750 28.545 11.610 ;
      RECT 28.795 7.750 29.055 11.610 ;
      RECT 29.695 7.750 29.955 11.610 ;
      RECT 30.205 7.750 30.465 11.610 ;
      RECT 30.715 7.750 30.975 11.610 ;
      RECT 31.615 7.750 31.875 11.610 ;
      RECT 32.125 7.750 32.385 11.610 ;
      RECT 32.635 7.750 32.895 11.610 ;
      RECT 33.535 7.750 33.795 11.610 ;
      RECT 34.045 7.750 34.305 11.610 ;
      RECT 34.555 7.750 34.815 11.610 ;
      RECT 35.455 7.750 35.715 11.610 ;
      RECT 35.965 7.750 36.225 11.610 ;
      RECT 36.475 7.750 36.735 11.610 ;
      RECT 37.375 7.750 37.635 11.610 ;
      RECT 37.885 7.750 38.145 11.610 ;
      RECT 38.395 7.750 38.655 11.610 ;
      RECT 39.295 7.750 39.555 11.610 ;
      RECT 39.805 7.750 40.065 11.610 ;
      RECT 40.315 7.750 40.575 11.610 ;
      RECT 41.215 7.750 41.475 11.610 ;
      RECT 41.725 7.750 41.985 11.610 ;
      RECT 42.235 7.750 42.495 11.610 ;
      RECT 43.135 7.750 43.395 11.610 ;
      RECT 43.645 7.750 43.905 11.610 ;
      RECT 44.155 7.750 44.415 11.610 ;
      RECT 45.055 7.750 45.315 11.610 ;
      RECT 45.565 7.750 45.825 11.610 ;
      RECT 46.075 7.750 46.335 11.610 ;
      RECT 46.975 7.750 47.235 11.610 ;
      RECT 47.485 7.750 47.745 11.610 ;
      RECT 47.995 7.750 48.255 11.610 ;
      RECT 48.895 7.750 49.155 11.610 ;
      RECT 49.405 7.750 49.665 11.610 ;
      RECT 49.915 7.750 50.175 11.610 ;
      RECT 50.815 7.750 51.075 11.610 ;
      RECT 51.325 7.750 51.585 11.610 ;
      RECT 51.835 7.750 52.095 11.610 ;
      RECT 52.735 7.750 52.995 11.610 ;
      RECT 53.245 7.750 53.505 11.610 ;
      RECT 53.755 7.750 54.015 11.610 ;
      RECT 54.655 7.750 54.915 11.610 ;
      RECT 55.165 7.750 55.425 11.610 ;
      RECT 55.675 7.750 55.935 11.610 ;
      RECT 56.575 7.750 56.835 11.610 ;
      RECT 57.085 7.750 57.345 11.610 ;
      RECT 57.595 7.750 57.855 11.610 ;
      RECT 58.495 7.750 58.755 11.610 ;
      RECT 59.005 7.750 59.265 11.610 ;
      RECT 59.515 7.750 59.775 11.610 ;
      RECT 22.000 11.790 22.290 11.820 ;
      RECT 23.920 11.790 24.210 11.820 ;
      RECT 25.840 11.790 26.130 11.820 ;
      RECT 27.760 11.790 28.050 11.820 ;
      RECT 29.680 11.790 29.970 11.820 ;
      RECT 31.600 11.790 31.890 11.820 ;
      RECT 33.520 11.790 33.810 11.820 ;
      RECT 35.440 11.790 35.730 11.820 ;
      RECT 37.360 11.790 37.650 11.820 ;
      RECT 39.280 11.790 39.570 11.820 ;
      RECT 41.200 11.790 41.490 11.820 ;
      RECT 43.120 11.790 43.410 11.820 ;
      RECT 45.040 11.790 45.330 11.820 ;
      RECT 46.960 11.790 47.250 11.820 ;
      RECT 48.880 11.790 49.170 11.820 ;
      RECT 50.800 11.790 51.090 11.820 ;
      RECT 52.720 11.790 53.010 11.820 ;
      RECT 54.640 11.790 54.930 11.820 ;
      RECT 56.560 11.790 56.850 11.820 ;
      RECT 58.480 11.790 58.770 11.820 ;
      RECT 22.000 11.820 23.165 11.980 ;
      RECT 23.920 11.820 25.085 11.980 ;
      RECT 25.840 11.820 27.005 11.980 ;
      RECT 27.760 11.820 28.925 11.980 ;
      RECT 29.680 11.820 30.845 11.980 ;
      RECT 31.600 11.820 32.765 11.980 ;
      RECT 33.520 11.820 34.685 11.980 ;
      RECT 35.440 11.820 36.605 11.980 ;
      RECT 37.360 11.820 38.525 11.980 ;
      RECT 39.280 11.820 40.445 11.980 ;
      RECT 41.200 11.820 42.365 11.980 ;
      RECT 43.120 11.820 44.285 11.980 ;
      RECT 45.040 11.820 46.205 11.980 ;
      RECT 46.960 11.820 48.125 11.980 ;
      RECT 48.880 11.820 50.045 11.980 ;
      RECT 50.800 11.820 51.965 11.980 ;
      RECT 52.720 11.820 53.885 11.980 ;
      RECT 54.640 11.820 55.805 11.980 ;
      RECT 56.560 11.820 57.725 11.980 ;
      RECT 58.480 11.820 59.645 11.980 ;
      RECT 22.000 11.980 22.290 12.080 ;
      RECT 23.920 11.980 24.210 12.080 ;
      RECT 25.840 11.980 26.130 12.080 ;
      RECT 27.760 11.980 28.050 12.080 ;
      RECT 29.680 11.980 29.970 12.080 ;
      RECT 31.600 11.980 31.890 12.080 ;
      RECT 33.520 11.980 33.810 12.080 ;
      RECT 35.440 11.980 35.730 12.080 ;
      RECT 37.360 11.980 37.650 12.080 ;
      RECT 39.280 11.980 39.570 12.080 ;
      RECT 41.200 11.980 41.490 12.080 ;
      RECT 43.120 11.980 43.410 12.080 ;
      RECT 45.040 11.980 45.330 12.080 ;
      RECT 46.960 11.980 47.250 12.080 ;
      RECT 48.880 11.980 49.170 12.080 ;
      RECT 50.800 11.980 51.090 12.080 ;
      RECT 52.720 11.980 53.010 12.080 ;
      RECT 54.640 11.980 54.930 12.080 ;
      RECT 56.560 11.980 56.850 12.080 ;
      RECT 58.480 11.980 58.770 12.080 ;
      RECT 2.815 17.210 3.075 20.070 ;
      RECT 3.325 17.210 3.585 20.070 ;
      RECT 3.835 17.210 4.095 20.070 ;
      RECT 4.735 17.210 4.995 20.070 ;
      RECT 5.245 17.210 5.505 20.070 ;
      RECT 5.755 17.210 6.015 20.070 ;
      RECT 6.655 17.210 6.915 21.070 ;
      RECT 7.165 17.210 7.425 21.070 ;
      RECT 7.675 17.210 7.935 21.070 ;
      RECT 8.575 17.210 8.835 21.070 ;
      RECT 9.085 17.210 9.345 21.070 ;
      RECT 9.595 17.210 9.855 21.070 ;
      RECT 10.495 17.210 10.755 20.070 ;
      RECT 11.005 17.210 11.265 20.070 ;
      RECT 11.515 17.210 11.775 20.070 ;
      RECT 12.415 17.210 12.675 20.070 ;
      RECT 12.925 17.210 13.185 20.070 ;
      RECT 13.435 17.210 13.695 20.070 ;
      RECT 14.335 17.210 14.595 21.070 ;
      RECT 14.845 17.210 15.105 21.070 ;
      RECT 15.355 17.210 15.615 21.070 ;
      RECT 16.255 17.210 16.515 21.070 ;
      RECT 16.765 17.210 17.025 21.070 ;
      RECT 17.275 17.210 17.535 21.070 ;
      RECT 18.175 17.210 18.435 20.070 ;
      RECT 18.685 17.210 18.945 20.070 ;
      RECT 19.195 17.210 19.455 20.070 ;
      RECT 20.095 17.210 20.355 20.070 ;
      RECT 20.605 17.210 20.865 20.070 ;
      RECT 21.115 17.210 21.375 20.070 ;
      RECT 22.015 17.210 22.275 21.070 ;
      RECT 22.525 17.210 22.785 21.070 ;
      RECT 23.035 17.210 23.295 21.070 ;
      RECT 23.935 17.210 24.195 21.070 ;
      RECT 24.445 17.210 24.705 21.070 ;
      RECT 24.955 17.210 25.215 21.070 ;
      RECT 25.855 17.210 26.115 20.070 ;
      RECT 26.365 17.210 26.625 20.070 ;
      RECT 26.875 17.210 27.135 20.070 ;
      RECT 27.775 17.210 28.035 20.070 ;
      RECT 28.285 17.210 28.545 20.070 ;
      RECT 28.795 17.210 29.055 20.070 ;
      RECT 29.695 17.210 29.955 21.070 ;
      RECT 30.205 17.210 30.465 21.070 ;
      RECT 30.715 17.210 30.975 21.070 ;
      RECT 31.615 17.210 31.875 21.070 ;
      RECT 32.125 17.210 32.385 21.070 ;
      RECT 32.635 17.210 32.895 21.070 ;
      RECT 33.535 17.210 33.795 20.070 ;
      RECT 34.045 17.210 34.305 20.070 ;
      RECT 34.555 17.210 34.815 20.070 ;
      RECT 35.455 17.210 35.715 20.070 ;
      RECT 35.965 17.210 36.225 20.070 ;
      RECT 36.475 17.210 36.735 20.070 ;
      RECT 37.375 17.210 37.635 21.070 ;
      RECT 37.885 17.210 38.145 21.070 ;
      RECT 38.395 17.210 38.655 21.070 ;
      RECT 39.295 17.210 39.555 21.070 ;
      RECT 39.805 17.210 40.065 21.070 ;
      RECT 40.315 17.210 40.575 21.070 ;
      RECT 41.215 17.210 41.475 20.070 ;
      RECT 41.725 17.210 41.985 20.070 ;
      RECT 42.235 17.210 42.495 20.070 ;
      RECT 43.135 17.210 43.395 20.070 ;
      RECT 43.645 17.210 43.905 20.070 ;
      RECT 44.155 17.210 44.415 20.070 ;
      RECT 45.055 17.210 45.315 21.070 ;
      RECT 45.565 17.210 45.825 21.070 ;
      RECT 46.075 17.210 46.335 21.070 ;
      RECT 46.975 17.210 47.235 21.070 ;
      RECT 47.485 17.210 47.745 21.070 ;
      RECT 47.995 17.210 48.255 21.070 ;
      RECT 48.895 17.210 49.155 20.070 ;
      RECT 49.405 17.210 49.665 20.070 ;
      RECT 49.915 17.210 50.175 20.070 ;
      RECT 50.815 17.210 51.075 20.070 ;
      RECT 51.325 17.210 51.585 20.070 ;
      RECT 51.835 17.210 52.095 20.070 ;
      RECT 52.735 17.210 52.995 21.070 ;
      RECT 53.245 17.210 53.505 21.070 ;
      RECT 53.755 17.210 54.015 21.070 ;
      RECT 54.655 17.210 54.915 21.070 ;
      RECT 55.165 17.210 55.425 21.070 ;
      RECT 55.675 17.210 55.935 21.070 ;
      RECT 56.575 17.210 56.835 20.070 ;
      RECT 57.085 17.210 57.345 20.070 ;
      RECT 57.595 17.210 57.855 20.070 ;
      RECT 58.495 17.210 58.755 20.070 ;
      RECT 59.005 17.210 59.265 20.070 ;
      RECT 59.515 17.210 59.775 20.070 ;
      RECT 60.415 17.210 60.675 21.070 ;
      RECT 60.925 17.210 61.185 21.070 ;
      RECT 61.435 17.210 61.695 21.070 ;
      RECT 62.335 17.210 62.595 21.070 ;
      RECT 62.845 17.210 63.105 21.070 ;
      RECT 63.355 17.210 63.615 21.070 ;
      RECT 64.255 17.210 64.515 21.070 ;
      RECT 64.765 17.210 65.025 21.070 ;
      RECT 65.275 17.210 65.535 21.070 ;
      RECT 66.175 17.210 66.435 21.070 ;
      RECT 66.685 17.210 66.945 21.070 ;
      RECT 67.195 17.210 67.455 21.070 ;
      RECT 68.095 17.210 68.355 21.070 ;
      RECT 68.605 17.210 68.865 21.070 ;
      RECT 69.115 17.210 69.375 21.070 ;
      RECT 70.015 17.210 70.275 21.070 ;
      RECT 70.525 17.210 70.785 21.070 ;
      RECT 71.035 17.210 71.295 21.070 ;
      RECT 71.935 17.210 72.195 21.070 ;
      RECT 72.445 17.210 72.705 21.070 ;
      RECT 72.955 17.210 73.215 21.070 ;
      RECT 73.855 17.210 74.115 21.070 ;
      RECT 74.365 17.210 74.625 21.070 ;
      RECT 74.875 17.210 75.135 21.070 ;
      RECT 75.775 17.210 76.035 21.070 ;
      RECT 76.285 17.210 76.545 21.070 ;
      RECT 76.795 17.210 77.055 21.070 ;
      RECT 77.695 17.210 77.955 21.070 ;
      RECT 78.205 17.210 78.465 21.070 ;
      RECT 78.715 17.210 78.975 21.070 ;
      RECT 2.800 20.250 3.090 20.280 ;
      RECT 4.720 20.250 5.010 20.280 ;
      RECT 10.480 20.250 10.770 20.280 ;
      RECT 12.400 20.250 12.690 20.280 ;
      RECT 18.160 20.250 18.450 20.280 ;
      RECT 20.080 20.250 20.370 20.280 ;
      RECT 25.840 20.250 26.130 20.280 ;
      RECT 27.760 20.250 28.050 20.280 ;
      RECT 33.520 20.250 33.810 20.280 ;
      RECT 35.440 20.250 35.730 20.280 ;
      RECT 41.200 20.250 41.490 20.280 ;
      RECT 43.120 20.250 43.410 20.280 ;
      RECT 48.880 20.250 49.170 20.280 ;
      RECT 50.800 20.250 51.090 20.280 ;
      RECT 56.560 20.250 56.850 20.280 ;
      RECT 58.480 20.250 58.770 20.280 ;
      RECT 2.800 20.280 3.965 20.440 ;
      RECT 4.720 20.280 5.885 20.440 ;
      RECT 10.480 20.280 11.645 20.440 ;
      RECT 12.400 20.280 13.565 20.440 ;
      RECT 18.160 20.280 19.325 20.440 ;
      RECT 20.080 20.280 21.245 20.440 ;
      RECT 25.840 20.280 27.005 20.440 ;
      RECT 27.760 20.280 28.925 20.440 ;
      RECT 33.520 20.280 34.685 20.440 ;
      RECT 35.440 20.280 36.605 20.440 ;
      RECT 41.200 20.280 42.365 20.440 ;
      RECT 43.120 20.280 44.285 20.440 ;
      RECT 48.880 20.280 50.045 20.440 ;
      RECT 50.800 20.280 51.965 20.440 ;
      RECT 56.560 20.280 57.725 20.440 ;
      RECT 58.480 20.280 59.645 20.440 ;
      RECT 2.800 20.440 3.090 20.540 ;
      RECT 4.720 20.440 5.010 20.540 ;
      RECT 10.480 20.440 10.770 20.540 ;
      RECT 12.400 20.440 12.690 20.540 ;
      RECT 18.160 20.440 18.450 20.540 ;
      RECT 20.080 20.440 20.370 20.540 ;
      RECT 25.840 20.440 26.130 20.540 ;
      RECT 27.760 20.440 28.050 20.540 ;
      RECT 33.520 20.440 33.810 20.540 ;
      RECT 35.440 20.440 35.730 20.540 ;
      RECT 41.200 20.440 41.490 20.540 ;
      RECT 43.120 20.440 43.410 20.540 ;
      RECT 48.880 20.440 49.170 20.540 ;
      RECT 50.800 20.440 51.090 20.540 ;
      RECT 56.560 20.440 56.850 20.540 ;
      RECT 58.480 20.440 58.770 20.540 ;
      RECT 6.640 21.250 6.930 21.280 ;
      RECT 8.560 21.250 8.850 21.280 ;
      RECT 14.320 21.250 14.610 21.280 ;
      RECT 16.240 21.250 16.530 21.280 ;
      RECT 22.000 21.250 22.290 21.280 ;
      RECT 23.920 21.250 24.210 21.280 ;
      RECT 29.680 21.250 29.970 21.280 ;
      RECT 31.600 21.250 31.890 21.280 ;
      RECT 37.360 21.250 37.650 21.280 ;
      RECT 39.280 21.250 39.570 21.280 ;
      RECT 45.040 21.250 45.330 21.280 ;
      RECT 46.960 21.250 47.250 21.280 ;
      RECT 52.720 21.250 53.010 21.280 ;
      RECT 54.640 21.250 54.930 21.280 ;
      RECT 60.400 21.250 60.690 21.280 ;
      RECT 62.320 21.250 62.610 21.280 ;
      RECT 64.240 21.250 64.530 21.280 ;
      RECT 66.160 21.250 66.450 21.280 ;
      RECT 68.080 21.250 68.370 21.280 ;
      RECT 70.000 21.250 70.290 21.280 ;
      RECT 71.920 21.250 72.210 21.280 ;
      RECT 73.840 21.250 74.130 21.280 ;
      RECT 75.760 21.250 76.050 21.280 ;
      RECT 77.680 21.250 77.970 21.280 ;
      RECT 6.640 21.280 7.805 21.440 ;
      RECT 8.560 21.280 9.725 21.440 ;
      RECT 14.320 21.280 15.485 21.440 ;
      RECT 16.240 21.280 17.405 21.440 ;
      RECT 22.000 21.280 23.165 21.440 ;
      RECT 23.920 21.280 25.085 21.440 ;
      RECT 29.680 21.280 30.845 21.440 ;
      RECT 31.600 21.280 32.765 21.440 ;
      RECT 37.360 21.280 38.525 21.440 ;
      RECT 39.280 21.280 40.445 21.440 ;
      RECT 45.040 21.280 46.205 21.440 ;
      RECT 46.960 21.280 48.125 21.440 ;
      RECT 52.720 21.280 53.885 21.440 ;
      RECT 54.640 21.280 55.805 21.440 ;
      RECT 60.400 21.280 61.565 21.440 ;
      RECT 62.320 21.280 63.485 21.440 ;
      RECT 64.240 21.280 65.405 21.440 ;
      RECT 66.160 21.280 67.325 21.440 ;
      RECT 68.080 21.280 69.245 21.440 ;
      RECT 70.000 21.280 71.165 21.440 ;
      RECT 71.920 21.280 73.085 21.440 ;
      RECT 73.840 21.280 75.005 21.440 ;
      RECT 75.760 21.280 76.925 21.440 ;
      RECT 77.680 21.280 78.845 21.440 ;
      RECT 6.640 21.440 6.930 21.540 ;
      RECT 8.560 21.440 8.850 21.540 ;
      RECT 14.320 21.440 14.610 21.540 ;
      RECT 16.240 21.440 16.530 21.540 ;
      RECT 22.000 21.440 22.290 21.540 ;
      RECT 23.920 21.440 24.210 21.540 ;
      RECT 29.680 21.440 29.970 21.540 ;
      RECT 31.600 21.440 31.890 21.540 ;
      RECT 37.360 21.440 37.650 21.540 ;
      RECT 39.280 21.440 39.570 21.540 ;
      RECT 45.040 21.440 45.330 21.540 ;
      RECT 46.960 21.440 47.250 21.540 ;
      RECT 52.720 21.440 53.010 21.540 ;
      RECT 54.640 21.440 54.930 21.540 ;
      RECT 60.400 21.440 60.690 21.540 ;
      RECT 62.320 21.440 62.610 21.540 ;
      RECT 64.240 21.440 64.530 21.540 ;
      RECT 66.160 21.440 66.450 21.540 ;
      RECT 68.080 21.440 68.370 21.540 ;
      RECT 70.000 21.440 70.290 21.540 ;
      RECT 71.920 21.440 72.210 21.540 ;
      RECT 73.840 21.440 74.130 21.540 ;
      RECT 75.760 21.440 76.050 21.540 ;
      RECT 77.680 21.440 77.970 21.540 ;
      RECT 15.165 27.860 16.625 28.160 ;
      RECT 17.665 27.860 19.125 28.160 ;
      RECT 20.165 27.860 21.625 28.160 ;
      RECT 22.665 27.860 24.125 28.160 ;
      RECT 25.165 27.860 26.625 28.160 ;
      RECT 27.665 27.860 29.125 28.160 ;
      RECT 30.165 27.860 31.625 28.160 ;
      RECT 32.665 27.860 34.125 28.160 ;
      RECT 35.165 27.860 36.625 28.160 ;
      RECT 37.665 27.860 39.125 28.160 ;
      RECT 40.165 27.860 41.625 28.160 ;
      RECT 42.665 27.860 44.125 28.160 ;
      RECT 45.165 27.860 46.625 28.160 ;
      RECT 47.665 27.860 49.125 28.160 ;
      RECT 50.165 27.860 51.625 28.160 ;
      RECT 52.665 27.860 54.125 28.160 ;
      RECT 55.165 27.860 56.625 28.160 ;
      RECT 57.665 27.860 59.125 28.160 ;
      RECT 60.165 27.860 61.625 28.160 ;
      RECT 62.665 27.860 64.125 28.160 ;
      RECT 65.165 27.860 66.625 28.160 ;
      RECT 55.165 30.220 56.625 30.520 ;
      RECT 15.165 33.620 16.625 33.920 ;
      RECT 17.665 33.620 19.125 33.920 ;
      RECT 20.165 33.620 21.625 33.920 ;
      RECT 22.665 33.620 24.125 33.920 ;
      RECT 25.165 33.620 26.625 33.920 ;
      RECT 27.665 33.620 29.125 33.920 ;
      RECT 30.165 33.620 31.625 33.920 ;
      RECT 32.665 33.620 34.125 33.920 ;
      RECT 35.165 33.620 36.625 33.920 ;
      RECT 37.665 33.620 39.125 33.920 ;
      RECT 40.165 33.620 41.625 33.920 ;
      RECT 42.665 33.620 44.125 33.920 ;
      RECT 45.165 33.620 46.625 33.920 ;
      RECT 47.665 33.620 49.125 33.920 ;
      RECT 50.165 33.620 51.625 33.920 ;
      RECT 52.665 33.620 54.125 33.920 ;
      RECT 57.665 33.620 59.125 33.920 ;
      RECT 60.165 33.620 61.625 33.920 ;
      RECT 62.665 33.620 64.125 33.920 ;
      RECT 65.165 33.620 66.625 33.920 ;
      RECT 0.000 35.945 79.955 36.305 ;
    LAYER Metal2 ;
      RECT 17.025 2.280 17.225 7.095 ;
      RECT 18.385 2.280 18.585 7.095 ;
      RECT 19.745 2.280 19.945 7.095 ;
      RECT 22.005 2.280 22.205 6.255 ;
      RECT 23.365 2.280 23.565 6.255 ;
      RECT 24.725 2.280 24.925 6.255 ;
      RECT 26.985 2.280 27.185 5.415 ;
      RECT 28.345 2.280 28.545 5.415 ;
      RECT 29.705 2.280 29.905 5.125 ;
      RECT 31.965 2.280 32.165 4.575 ;
      RECT 33.325 2.280 33.525 4.285 ;
      RECT 34.685 2.280 34.885 4.285 ;
      RECT 36.945 2.280 37.145 7.095 ;
      RECT 38.305 2.280 38.505 6.805 ;
      RECT 39.665 2.280 39.865 6.805 ;
      RECT 41.925 2.280 42.125 6.805 ;
      RECT 43.285 2.280 43.485 6.805 ;
      RECT 44.645 2.280 44.845 7.095 ;
      RECT 46.905 2.280 47.105 4.285 ;
      RECT 48.265 2.280 48.465 4.285 ;
      RECT 49.625 2.280 49.825 4.575 ;
      RECT 51.885 2.280 52.085 5.125 ;
      RECT 53.245 2.280 53.445 5.415 ;
      RECT 54.605 2.280 54.805 5.415 ;
      RECT 56.865 2.280 57.065 6.255 ;
      RECT 58.225 2.280 58.425 6.255 ;
      RECT 59.585 2.280 59.785 6.255 ;
      RECT 61.845 2.280 62.045 7.095 ;
      RECT 63.205 2.280 63.405 7.095 ;
      RECT 64.565 2.280 64.765 7.095 ;
      RECT 16.345 2.750 16.545 3.735 ;
      RECT 21.325 2.750 21.525 3.735 ;
      RECT 26.305 2.750 26.505 3.735 ;
      RECT 31.285 2.750 31.485 3.735 ;
      RECT 36.265 2.750 36.465 3.735 ;
      RECT 41.245 2.750 41.445 3.735 ;
      RECT 46.225 2.750 46.425 3.735 ;
      RECT 51.205 2.750 51.405 3.735 ;
      RECT 56.185 2.750 56.385 3.735 ;
      RECT 61.165 2.750 61.365 3.735 ;
      RECT 33.325 4.285 33.765 4.575 ;
      RECT 34.585 4.285 34.885 4.575 ;
      RECT 35.485 4.285 35.685 8.040 ;
      RECT 36.505 4.285 36.705 8.040 ;
      RECT 45.085 4.285 45.285 8.040 ;
      RECT 46.105 4.285 46.305 8.040 ;
      RECT 46.905 4.285 47.205 4.575 ;
      RECT 48.025 4.285 48.465 4.575 ;
      RECT 33.565 4.575 33.765 8.040 ;
      RECT 34.585 4.575 34.785 8.040 ;
      RECT 47.005 4.575 47.205 8.040 ;
      RECT 48.025 4.575 48.225 8.040 ;
      RECT 29.705 5.125 29.925 5.415 ;
      RECT 30.745 5.125 30.945 8.040 ;
      RECT 31.645 5.125 31.845 8.040 ;
      RECT 32.665 5.125 32.865 8.040 ;
      RECT 48.925 5.125 49.125 8.040 ;
      RECT 49.945 5.125 50.145 8.040 ;
      RECT 50.845 5.125 51.045 8.040 ;
      RECT 51.865 5.125 52.085 5.415 ;
      RECT 29.725 5.415 29.925 8.040 ;
      RECT 51.865 5.415 52.065 8.040 ;
      RECT 25.885 5.965 26.085 8.040 ;
      RECT 26.905 5.965 27.105 8.040 ;
      RECT 27.805 5.965 28.005 8.040 ;
      RECT 28.825 5.965 29.025 8.040 ;
      RECT 52.765 5.965 52.965 8.040 ;
      RECT 53.785 5.965 53.985 8.040 ;
      RECT 54.685 5.965 54.885 8.040 ;
      RECT 55.705 5.965 55.905 8.040 ;
      RECT 22.045 6.805 22.245 8.040 ;
      RECT 23.065 6.805 23.265 8.040 ;
      RECT 23.965 6.805 24.165 8.040 ;
      RECT 24.985 6.805 25.185 8.040 ;
      RECT 37.405 6.805 37.605 8.040 ;
      RECT 38.305 6.805 38.625 7.095 ;
      RECT 39.325 6.805 39.865 7.095 ;
      RECT 40.345 6.805 40.545 8.040 ;
      RECT 41.245 6.805 41.445 8.040 ;
      RECT 41.925 6.805 42.465 7.095 ;
      RECT 43.165 6.805 43.485 7.095 ;
      RECT 44.185 6.805 44.385 8.040 ;
      RECT 56.605 6.805 56.805 8.040 ;
      RECT 57.625 6.805 57.825 8.040 ;
      RECT 58.525 6.805 58.725 8.040 ;
      RECT 59.545 6.805 59.745 8.040 ;
      RECT 38.425 7.095 38.625 8.040 ;
      RECT 39.325 7.095 39.525 8.040 ;
      RECT 42.265 7.095 42.465 8.040 ;
      RECT 43.165 7.095 43.365 8.040 ;
      RECT 22.555 11.320 22.755 16.555 ;
      RECT 24.475 11.320 24.675 16.135 ;
      RECT 26.395 11.320 26.595 15.715 ;
      RECT 28.315 11.320 28.515 15.295 ;
      RECT 30.235 11.320 30.435 14.875 ;
      RECT 32.155 11.320 32.355 14.455 ;
      RECT 34.075 11.320 34.275 16.555 ;
      RECT 35.995 11.320 36.195 16.135 ;
      RECT 37.915 11.320 38.115 15.715 ;
      RECT 39.835 11.320 40.035 16.555 ;
      RECT 41.755 11.320 41.955 16.555 ;
      RECT 43.675 11.320 43.875 16.135 ;
      RECT 45.595 11.320 45.795 16.555 ;
      RECT 47.515 11.320 47.715 15.715 ;
      RECT 49.435 11.320 49.635 16.135 ;
      RECT 51.355 11.320 51.555 15.295 ;
      RECT 53.275 11.320 53.475 16.555 ;
      RECT 55.195 11.320 55.395 14.875 ;
      RECT 57.115 11.320 57.315 15.715 ;
      RECT 59.035 11.320 59.235 14.455 ;
      RECT 22.045 11.790 22.245 13.195 ;
      RECT 23.965 11.790 24.165 12.775 ;
      RECT 25.885 11.790 26.085 12.775 ;
      RECT 27.805 11.790 28.005 13.195 ;
      RECT 29.725 11.790 29.925 13.195 ;
      RECT 31.645 11.790 31.845 12.775 ;
      RECT 33.565 11.790 33.765 12.775 ;
      RECT 35.485 11.790 35.685 13.195 ;
      RECT 37.405 11.790 37.605 12.775 ;
      RECT 39.325 11.790 39.525 13.195 ;
      RECT 41.245 11.790 41.445 13.195 ;
      RECT 43.165 11.790 43.365 12.775 ;
      RECT 45.085 11.790 45.285 13.195 ;
      RECT 47.005 11.790 47.205 12.775 ;
      RECT 48.925 11.790 49.125 12.775 ;
      RECT 50.845 11.790 51.045 13.195 ;
      RECT 52.765 11.790 52.965 14.035 ;
      RECT 54.685 11.790 54.885 13.615 ;
      RECT 56.605 11.790 56.805 14.035 ;
      RECT 58.525 11.790 58.725 13.615 ;
      RECT 1.845 13.325 2.045 25.175 ;
      RECT 1.425 13.745 1.625 26.855 ;
      RECT 22.045 14.165 22.245 17.500 ;
      RECT 23.065 14.165 23.265 17.500 ;
      RECT 23.965 14.165 24.165 17.500 ;
      RECT 24.985 14.165 25.185 17.500 ;
      RECT 75.805 14.165 76.005 17.500 ;
      RECT 76.825 14.165 77.025 17.500 ;
      RECT 77.725 14.165 77.925 17.500 ;
      RECT 78.745 14.165 78.945 17.500 ;
      RECT 18.205 14.585 18.405 17.500 ;
      RECT 19.225 14.585 19.425 17.500 ;
      RECT 20.125 14.585 20.325 17.500 ;
      RECT 21.145 14.585 21.345 17.500 ;
      RECT 68.125 14.585 68.325 17.500 ;
      RECT 69.145 14.585 69.345 17.500 ;
      RECT 70.045 14.585 70.245 17.500 ;
      RECT 71.065 14.585 71.265 17.500 ;
      RECT 14.365 15.005 14.565 17.500 ;
      RECT 15.385 15.005 15.585 17.500 ;
      RECT 16.285 15.005 16.485 17.500 ;
      RECT 17.305 15.005 17.505 17.500 ;
      RECT 60.445 15.005 60.645 17.500 ;
      RECT 61.465 15.005 61.665 17.500 ;
      RECT 62.365 15.005 62.565 17.500 ;
      RECT 63.385 15.005 63.585 17.500 ;
      RECT 10.525 15.425 10.725 17.500 ;
      RECT 11.545 15.425 11.745 17.500 ;
      RECT 12.445 15.425 12.645 17.500 ;
      RECT 13.465 15.425 13.665 17.500 ;
      RECT 33.565 15.425 33.765 17.500 ;
      RECT 34.585 15.425 34.785 17.500 ;
      RECT 35.485 15.425 35.685 17.500 ;
      RECT 36.505 15.425 36.705 17.500 ;
      RECT 52.765 15.425 52.965 17.500 ;
      RECT 53.785 15.425 53.985 17.500 ;
      RECT 54.685 15.425 54.885 17.500 ;
      RECT 55.705 15.425 55.905 17.500 ;
      RECT 71.965 15.425 72.165 17.500 ;
      RECT 72.985 15.425 73.185 17.500 ;
      RECT 73.885 15.425 74.085 17.500 ;
      RECT 74.905 15.425 75.105 17.500 ;
      RECT 6.685 15.845 6.885 17.500 ;
      RECT 7.705 15.845 7.905 17.500 ;
      RECT 8.605 15.845 8.805 17.500 ;
      RECT 9.625 15.845 9.825 17.500 ;
      RECT 29.725 15.845 29.925 17.500 ;
      RECT 30.745 15.845 30.945 17.500 ;
      RECT 31.645 15.845 31.845 17.500 ;
      RECT 32.665 15.845 32.865 17.500 ;
      RECT 45.085 15.845 45.285 17.500 ;
      RECT 46.105 15.845 46.305 17.500 ;
      RECT 47.005 15.845 47.205 17.500 ;
      RECT 48.025 15.845 48.225 17.500 ;
      RECT 56.605 15.845 56.805 17.500 ;
      RECT 57.625 15.845 57.825 17.500 ;
      RECT 58.525 15.845 58.725 17.500 ;
      RECT 59.545 15.845 59.745 17.500 ;
      RECT 2.845 16.265 3.045 17.500 ;
      RECT 3.865 16.265 4.065 17.500 ;
      RECT 4.765 16.265 4.965 17.500 ;
      RECT 5.785 16.265 5.985 17.500 ;
      RECT 25.885 16.265 26.085 17.500 ;
      RECT 26.905 16.265 27.105 17.500 ;
      RECT 27.805 16.265 28.005 17.500 ;
      RECT 28.825 16.265 29.025 17.500 ;
      RECT 37.405 16.265 37.605 17.500 ;
      RECT 38.425 16.265 38.625 17.500 ;
      RECT 39.325 16.265 39.525 17.500 ;
      RECT 40.345 16.265 40.545 17.500 ;
      RECT 41.245 16.265 41.445 17.500 ;
      RECT 42.265 16.265 42.465 17.500 ;
      RECT 43.165 16.265 43.365 17.500 ;
      RECT 44.185 16.265 44.385 17.500 ;
      RECT 48.925 16.265 49.125 17.500 ;
      RECT 49.945 16.265 50.145 17.500 ;
      RECT 50.845 16.265 51.045 17.500 ;
      RECT 51.865 16.265 52.065 17.500 ;
      RECT 64.285 16.265 64.485 17.500 ;
      RECT 65.305 16.265 65.505 17.500 ;
      RECT 66.205 16.265 66.405 17.500 ;
      RECT 67.225 16.265 67.425 17.500 ;
      RECT 3.355 19.780 3.555 26.435 ;
      RECT 5.275 19.780 5.475 26.015 ;
      RECT 11.035 19.780 11.235 25.595 ;
      RECT 12.955 19.780 13.155 24.755 ;
      RECT 18.715 19.780 18.915 26.435 ;
      RECT 20.635 19.780 20.835 26.015 ;
      RECT 26.395 19.780 26.595 24.335 ;
      RECT 28.315 19.780 28.515 26.435 ;
      RECT 34.075 19.780 34.275 26.015 ;
      RECT 35.995 19.780 36.195 23.915 ;
      RECT 41.755 19.780 41.955 23.495 ;
      RECT 43.675 19.780 43.875 25.725 ;
      RECT 49.435 19.780 49.635 23.915 ;
      RECT 51.355 19.780 51.555 23.075 ;
      RECT 57.115 19.780 57.315 25.175 ;
      RECT 59.035 19.780 59.235 26.855 ;
      RECT 2.845 20.250 3.045 22.655 ;
      RECT 4.765 20.250 4.965 22.235 ;
      RECT 10.525 20.250 10.725 26.015 ;
      RECT 12.445 20.250 12.645 26.435 ;
      RECT 18.205 20.250 18.405 24.755 ;
      RECT 20.125 20.250 20.325 25.595 ;
      RECT 25.885 20.250 26.085 26.015 ;
      RECT 27.805 20.250 28.005 26.435 ;
      RECT 33.565 20.250 33.765 22.655 ;
      RECT 35.485 20.250 35.685 22.235 ;
      RECT 41.245 20.250 41.445 23.915 ;
      RECT 43.165 20.250 43.365 26.015 ;
      RECT 48.925 20.250 49.125 26.015 ;
      RECT 50.845 20.250 51.045 23.495 ;
      RECT 56.605 20.250 56.805 23.075 ;
      RECT 58.525 20.250 58.725 23.915 ;
      RECT 7.195 20.780 7.395 26.435 ;
      RECT 9.115 20.780 9.315 26.015 ;
      RECT 14.875 20.780 15.075 25.595 ;
      RECT 16.795 20.780 16.995 24.755 ;
      RECT 22.555 20.780 22.755 26.435 ;
      RECT 24.475 20.780 24.675 26.015 ;
      RECT 30.235 20.780 30.435 24.335 ;
      RECT 32.155 20.780 32.355 26.435 ;
      RECT 37.915 20.780 38.115 26.015 ;
      RECT 39.835 20.780 40.035 23.915 ;
      RECT 45.595 20.780 45.795 23.495 ;
      RECT 47.515 20.780 47.715 26.015 ;
      RECT 53.275 20.780 53.475 23.915 ;
      RECT 55.195 20.780 55.395 23.075 ;
      RECT 60.955 20.780 61.155 25.175 ;
      RECT 62.875 20.780 63.075 26.855 ;
      RECT 64.795 20.780 64.995 27.275 ;
      RECT 66.715 20.780 66.915 26.015 ;
      RECT 68.635 20.780 68.835 27.275 ;
      RECT 70.555 20.780 70.755 26.015 ;
      RECT 72.475 20.780 72.675 26.855 ;
      RECT 74.395 20.780 74.595 25.175 ;
      RECT 76.315 20.780 76.515 26.855 ;
      RECT 78.235 20.780 78.435 25.175 ;
      RECT 6.685 21.250 6.885 26.015 ;
      RECT 8.605 21.250 8.805 26.435 ;
      RECT 14.365 21.250 14.565 24.755 ;
      RECT 16.285 21.250 16.485 25.595 ;
      RECT 22.045 21.250 22.245 26.015 ;
      RECT 23.965 21.250 24.165 26.435 ;
      RECT 29.725 21.250 29.925 26.435 ;
      RECT 31.645 21.250 31.845 24.335 ;
      RECT 37.405 21.250 37.605 23.915 ;
      RECT 39.325 21.250 39.525 26.015 ;
      RECT 45.085 21.250 45.285 26.015 ;
      RECT 47.005 21.250 47.205 23.495 ;
      RECT 52.765 21.250 52.965 23.075 ;
      RECT 54.685 21.250 54.885 23.915 ;
      RECT 60.445 21.250 60.645 26.855 ;
      RECT 62.365 21.250 62.565 25.175 ;
      RECT 64.285 21.250 64.485 24.335 ;
      RECT 66.205 21.250 66.405 26.435 ;
      RECT 68.125 21.250 68.325 26.435 ;
      RECT 70.045 21.250 70.245 24.335 ;
      RECT 71.965 21.250 72.165 25.595 ;
      RECT 73.885 21.250 74.085 24.755 ;
      RECT 75.805 21.250 76.005 24.755 ;
      RECT 77.725 21.250 77.925 25.595 ;
      RECT 48.210 22.785 48.410 28.155 ;
      RECT 40.560 23.205 40.760 28.155 ;
      RECT 38.610 23.625 38.810 28.155 ;
      RECT 46.310 23.625 46.510 28.155 ;
      RECT 30.960 24.045 31.160 28.155 ;
      RECT 23.260 24.465 23.460 28.155 ;
      RECT 50.210 24.885 50.410 28.155 ;
      RECT 65.510 24.885 65.710 28.155 ;
      RECT 21.360 25.305 21.560 28.155 ;
      RECT 17.710 25.725 17.910 28.155 ;
      RECT 28.860 25.725 29.060 28.155 ;
      RECT 36.360 25.725 36.560 28.155 ;
      RECT 43.675 25.725 44.060 26.015 ;
      RECT 61.360 25.725 61.560 28.155 ;
      RECT 43.860 26.015 44.060 28.155 ;
      RECT 15.560 26.145 15.760 28.155 ;
      RECT 25.210 26.145 25.410 28.155 ;
      RECT 32.710 26.145 32.910 28.155 ;
      RECT 53.860 26.565 54.060 28.155 ;
      RECT 63.560 26.565 63.760 28.155 ;
      RECT 1.005 26.985 1.205 34.795 ;
      RECT 55.910 26.985 56.110 28.155 ;
      RECT 57.810 26.985 58.010 28.155 ;
      RECT 55.795 30.225 55.995 35.200 ;
      RECT 15.795 33.625 15.995 35.200 ;
      RECT 18.295 33.625 18.495 35.200 ;
      RECT 20.795 33.625 20.995 35.200 ;
      RECT 23.295 33.625 23.495 35.200 ;
      RECT 25.795 33.625 25.995 35.200 ;
      RECT 28.295 33.625 28.495 35.200 ;
      RECT 30.795 33.625 30.995 35.200 ;
      RECT 33.295 33.625 33.495 35.200 ;
      RECT 35.795 33.625 35.995 35.200 ;
      RECT 38.295 33.625 38.495 35.200 ;
      RECT 40.795 33.625 40.995 35.200 ;
      RECT 43.295 33.625 43.495 35.200 ;
      RECT 45.795 33.625 45.995 35.200 ;
      RECT 48.295 33.625 48.495 35.200 ;
      RECT 50.810 33.625 51.010 34.795 ;
      RECT 53.310 33.625 53.510 34.795 ;
      RECT 58.295 33.625 58.495 35.200 ;
      RECT 60.795 33.625 60.995 35.200 ;
      RECT 63.295 33.625 63.495 35.200 ;
      RECT 65.795 33.625 65.995 35.200 ;
    LAYER Metal3 ;
      RECT 31.920 4.330 36.750 4.530 ;
      RECT 45.040 4.330 49.870 4.530 ;
      RECT 26.940 5.170 32.910 5.370 ;
      RECT 48.880 5.170 54.850 5.370 ;
      RECT 21.960 6.010 29.070 6.210 ;
      RECT 52.720 6.010 59.830 6.210 ;
      RECT 16.980 6.850 25.230 7.050 ;
      RECT 36.900 6.850 40.590 7.050 ;
      RECT 41.200 6.850 44.890 7.050 ;
      RECT 56.560 6.850 64.810 7.050 ;
      RECT 1.800 13.370 58.770 13.570 ;
      RECT 1.380 13.790 56.850 13.990 ;
      RECT 22.000 14.210 32.400 14.410 ;
      RECT 58.990 14.210 78.990 14.410 ;
      RECT 18.160 14.630 30.480 14.830 ;
      RECT 55.150 14.630 71.310 14.830 ;
      RECT 14.320 15.050 28.560 15.250 ;
      RECT 51.310 15.050 63.630 15.250 ;
      RECT 10.480 15.470 26.640 15.670 ;
      RECT 33.520 15.470 38.160 15.670 ;
      RECT 47.470 15.470 55.950 15.670 ;
      RECT 57.070 15.470 75.150 15.670 ;
      RECT 6.640 15.890 24.720 16.090 ;
      RECT 29.680 15.890 36.240 16.090 ;
      RECT 43.630 15.890 48.270 16.090 ;
      RECT 49.390 15.890 59.790 16.090 ;
      RECT 2.800 16.310 22.800 16.510 ;
      RECT 25.840 16.310 34.320 16.510 ;
      RECT 37.360 16.310 40.590 16.510 ;
      RECT 41.200 16.310 44.430 16.510 ;
      RECT 45.550 16.310 52.110 16.510 ;
      RECT 53.230 16.310 67.470 16.510 ;
      RECT 48.165 22.830 56.850 23.030 ;
      RECT 40.515 23.250 51.090 23.450 ;
      RECT 35.950 23.670 41.490 23.870 ;
      RECT 46.265 23.670 58.770 23.870 ;
      RECT 26.350 24.090 70.290 24.290 ;
      RECT 12.910 24.510 76.050 24.710 ;
      RECT 1.800 24.930 62.610 25.130 ;
      RECT 10.990 25.350 77.970 25.550 ;
      RECT 5.230 25.770 17.955 25.970 ;
      RECT 20.590 25.770 29.105 25.970 ;
      RECT 34.030 25.770 43.410 25.970 ;
      RECT 43.630 25.770 49.170 25.970 ;
      RECT 3.310 26.190 15.805 26.390 ;
      RECT 18.670 26.190 28.050 26.390 ;
      RECT 28.270 26.190 68.370 26.390 ;
      RECT 1.380 26.610 63.120 26.810 ;
      RECT 0.960 27.030 56.155 27.230 ;
      RECT 0.960 34.550 53.555 34.750 ;
  END
END cml_bbpd

END LIBRARY
