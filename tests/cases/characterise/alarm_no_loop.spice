* flare_alarm_1 with its loop's nets renamed
.subckt flare_alarm_1 SET CLR_N Q VDD VSS
X0 held SET VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 held CLR_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Q held VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Q held VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
