VERSION 5.7 ;

SITE OffSite
  CLASS CORE ;
  SIZE 0.48 BY 0 ;
END OffSite

END LIBRARY
