VERSION 5.7 ;
MACRO CELL
  CLASS CORE ;
  SIZE 1.440 BY 5.040 ;
  SITE ubatl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.550 1.320 0.680 2.220 ;
      LAYER Metal1 ;
        RECT 0.375 1.480 0.585 3.260 ;
      LAYER Via1 ;
        RECT 0.385 1.500 0.575 1.690 ;
      LAYER Metal2 ;
        RECT 0.380 1.450 0.580 1.750 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
    END
  END VDD
END CELL
END LIBRARY
