VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_bias 0 0 ;
  SIZE 7.320 BY 15.090 ;
  SYMMETRY X Y ;
  PIN VBN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.515 2.895 5.805 4.240 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.110 13.655 7.210 15.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 7.320 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 7.320 0.360 ;
      RECT 0.000 0.360 0.360 14.730 ;
      RECT 5.870 0.360 6.130 2.570 ;
      RECT 6.960 0.360 7.320 14.730 ;
      RECT 5.190 1.210 5.450 2.570 ;
      RECT 5.515 2.750 5.805 2.780 ;
      RECT 5.320 2.780 6.000 2.940 ;
      RECT 5.515 2.940 5.805 3.040 ;
      RECT 1.180 4.090 4.140 4.390 ;
      RECT 5.180 4.090 6.140 4.390 ;
      RECT 1.180 13.650 2.140 13.950 ;
      RECT 3.180 13.650 6.140 13.950 ;
      RECT 0.000 14.730 7.320 15.090 ;
    LAYER Metal2 ;
      RECT 5.175 2.280 5.805 2.895 ;
      RECT 5.175 2.895 5.515 3.040 ;
      RECT 5.515 4.240 5.805 4.385 ;
  END
END cml_bias

END LIBRARY
