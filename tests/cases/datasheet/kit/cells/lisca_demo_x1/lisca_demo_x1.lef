VERSION 5.7 ;
MACRO lisca_demo_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 9.60 BY 7.56 ;
END lisca_demo_x1
END LIBRARY
