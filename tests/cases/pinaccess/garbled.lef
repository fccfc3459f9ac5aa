VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO PA_TWO
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE one BY five ;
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
   