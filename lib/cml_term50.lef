VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_term50
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_term50 0 0 ;
  SIZE 4.280 BY 16.130 ;
  SYMMETRY X Y ;
  PIN CM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.160 14.695 3.120 14.985 ;
    END
  END CM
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
        RECT 0.000 0.000 4.280 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 4.280 0.360 ;
      RECT 0.000 0.360 0.360 15.770 ;
      RECT 3.920 0.360 4.280 15.770 ;
      RECT 1.160 1.160 3.120 1.420 ;
      RECT 1.160 14.710 3.120 14.970 ;
      RECT 0.000 15.770 4.280 16.130 ;
  END
END cml_term50

END LIBRARY
