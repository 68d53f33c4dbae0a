* a sensor stand-in whose FLAG sits on a divider of the supply
.subckt flare_sensor_above TEST CLR_N FLAG VDD VSS
X1 VSS TEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
R1 VDD FLAG 998k
R2 FLAG VSS 1002k
.ends flare_sensor_above
.subckt flare_sensor_below TEST CLR_N FLAG VDD VSS
X1 VSS TEST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
R1 VDD FLAG 1002k
R2 FLAG VSS 998k
.ends flare_sensor_below
