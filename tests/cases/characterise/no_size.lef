VERSION 5.7 ;
MACRO flare_sensor_s1
  CLASS CORE ;
  ORIGIN 0 0 ;
END flare_sensor_s1
END LIBRARY
