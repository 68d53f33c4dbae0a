VERSION 5.7 ;

SITE OffSite
  CLASS CORE ;
  SYMMETRY Y ;
END OffSite

END LIBRARY
