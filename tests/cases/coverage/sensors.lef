VERSION 5.7 ;

MACRO flare_sensor_s1
  CLASS CORE ;
  SIZE 17.760 BY 3.780 ;
  SITE CoreSite ;
END flare_sensor_s1

MACRO flare_sensor_s2
  CLASS CORE ;
  SIZE 16.800 BY 3.780 ;
  SITE CoreSite ;
END flare_sensor_s2

MACRO flare_sensor_s3
  CLASS CORE ;
  SIZE 10.080 BY 3.780 ;
  SITE CoreSite ;
END flare_sensor_s3

END LIBRARY
