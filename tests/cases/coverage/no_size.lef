VERSION 5.7 ;

MACRO sg13g2_inv_1
  CLASS CORE ;
  SITE CoreSite ;
END sg13g2_inv_1

END LIBRARY
