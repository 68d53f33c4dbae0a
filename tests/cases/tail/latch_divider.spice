* latch stand-ins whose Q divides CLR_N against SET
.subckt flare_latch_above SET CLR_N Q VDD VSS
X1 VSS SET VSS VSS sg13_lv_nmos w=0.15u l=0.13u
R1 CLR_N Q 998k
R2 Q SET 1002k
.ends flare_latch_above
.subckt flare_latch_below SET CLR_N Q VDD VSS
X1 VSS SET VSS VSS sg13_lv_nmos w=0.15u l=0.13u
R1 CLR_N Q 1002k
R2 Q SET 998k
.ends flare_latch_below
.subckt flare_latch_inverted SET CLR_N QB VDD VSS
X1 VSS SET VSS VSS sg13_lv_nmos w=0.15u l=0.13u
R1 CLR_N QB 998k
R2 QB SET 1002k
.ends flare_latch_inverted
