VERSION 5.7 ;

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.4405 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1

END LIBRARY
