VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_term100
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_term100 0 0 ;
  SIZE 7.240 BY 16.130 ;
  SYMMETRY X Y ;
  PIN CM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.160 14.695 6.080 14.985 ;
    END
  END CM
  PIN N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.120 1.145 6.080 1.435 ;
    END
  END N
  PIN P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.160 1.145 3.120 1.435 ;
    END
  END P
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 7.240 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 7.240 0.360 ;
      RECT 0.000 0.360 0.360 15.770 ;
      RECT 6.880 0.360 7.240 15.770 ;
      RECT 1.160 1.160 3.120 1.420 ;
      RECT 4.120 1.160 6.080 1.420 ;
      RECT 1.160 14.710 6.080 14.970 ;
      RECT 0.000 15.770 7.240 16.130 ;
  END
END cml_term100

END LIBRARY
