VERSION 5.7 ;

MACRO sg13g2_inv_1
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1

END LIBRARY
