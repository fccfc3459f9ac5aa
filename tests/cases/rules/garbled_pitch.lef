VERSION 5.7 ;
LAYER Metal2
  TYPE ROUTING ;
  PITCH wide ;
END Metal2
