VERSION 5.7 ;
this is not a technology LEF
