VERSION 5.7 ;

MACRO flare_sensor_s1
  CLASS BLOCK ;
  SIZE 17.760 BY 3.780 ;
END flare_sensor_s1

END LIBRARY
