VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO PA_TWO
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ubatl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 2.005 1.075 2.655 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.880 1.920 5.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.160 1.920 0.160 ;
    END
  END VSS
END PA_TWO
END LIBRARY
