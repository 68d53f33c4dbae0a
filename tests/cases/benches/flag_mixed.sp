.subckt flare_sensor_s1 TEST CLR_N FLAG VDD VSS
rupper VDD FLAG 499k
rlower FLAG VSS 501k
.ends

.subckt flare_sensor_s2 TEST CLR_N FLAG VDD VSS
rupper VDD FLAG 501k
rlower FLAG VSS 499k
.ends

.subckt flare_sensor_s3 TEST CLR_N FLAG VDD VSS
rupper VDD FLAG 501k
rlower FLAG VSS 499k
.ends

.subckt flare_alarm_1 SET CLR_N Q VDD VSS
rupper CLR_N Q 499k
rlower Q SET 501k
.ends
