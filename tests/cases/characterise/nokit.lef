VERSION 5.7 ;
MACRO nokit_inv
  SIZE 1.38 BY 2.72 ;
END nokit_inv
MACRO nokit_o21ai
  SIZE 2.3 BY 2.72 ;
END nokit_o21ai
END LIBRARY
