VERSION 5.7 ;

SITE OffSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;

END LIBRARY
