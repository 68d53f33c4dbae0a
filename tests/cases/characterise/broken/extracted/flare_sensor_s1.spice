* flare_sensor_s1, extracted by Magic
.subckt flare_sensor_s1 TEST CLR_N FLAG VDD VSS
X0 VDD qb FLAG VDD sg13_lv_pmos ad=0.2405p pd=2.04u as=0.2405p ps=2.04u w=0.65u l=0.13u pre_layout=0
X1 qb CLR_N VDD VDD sg13_lv_pmos ad=0.2585p pd=1.66u as=0.185p ps=1.74u w=0.5u l=0.13u pre_layout=0
X2 n1 TEST VSS VSS sg13_lv_nmos_nomodel ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X3 n1 TEST mp1 VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=33f ps=0.59u w=0.15u l=0.13u pre_layout=0
X4 enable CLR_N VSS VSS sg13_lv_nmos_nomodel ad=40.5f pd=0.57u as=0.111p ps=1.34u w=0.3u l=0.13u pre_layout=0
X5 q qb VDD VDD sg13_lv_pmos ad=0.325p pd=2.3u as=0.16525p ps=1.62u w=0.65u l=0.13u pre_layout=0
X6 n2 n1 mn2 VSS sg13_lv_nmos_nomodel ad=0.1005p pd=1.34u as=33f ps=0.59u w=0.15u l=0.13u pre_layout=0
X7 bias_n bias_n VSS VSS sg13_lv_nmos_nomodel ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X8 VSS CLR_N hold VSS sg13_lv_nmos_nomodel ad=65.99999f pd=0.74u as=40.5f ps=0.57u w=0.3u l=0.13u pre_layout=0
X9 VDD q qb VDD sg13_lv_pmos ad=0.16525p pd=1.62u as=0.2585p ps=1.66u w=0.15u l=1u pre_layout=0
X10 n2 n1 VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X11 bias_p bias_p VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X12 qb n2 enable VSS sg13_lv_nmos_nomodel ad=0.264p pd=2.06u as=40.5f ps=0.57u w=0.3u l=0.13u pre_layout=0
X13 q qb VSS VSS sg13_lv_nmos_nomodel ad=0.15p pd=1.6u as=65.99999f ps=0.74u w=0.3u l=0.13u pre_layout=0
X14 bias_p VDD bias_n VSS sg13_lv_nmos_nomodel ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=5u pre_layout=0
X15 hold q qb VSS sg13_lv_nmos_nomodel ad=40.5f pd=0.57u as=0.264p ps=2.06u w=0.3u l=0.13u pre_layout=0
X16 mn2 bias_n VSS VSS sg13_lv_nmos_nomodel ad=33f pd=0.59u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X17 VSS qb FLAG VSS sg13_lv_nmos_nomodel ad=0.185p pd=1.74u as=0.185p ps=1.74u w=0.5u l=0.13u pre_layout=0
X18 mp1 bias_p VDD VDD sg13_lv_pmos ad=33f pd=0.59u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
Cw0 CLR_N VDD 1.6475e-16
Cw1 CLR_N VSS 2.1732e-16
Cw2 CLR_N enable 1.17e-18
Cw3 CLR_N n1 3.049e-17
Cw4 CLR_N n2 2.1787e-16
Cw5 CLR_N q 1.7929e-16
Cw6 CLR_N qb 5.8476e-16
Cw7 FLAG VDD 1.2531e-16
Cw8 FLAG VSS 1.2909e-16
Cw9 FLAG q 3.2212e-16
Cw10 FLAG qb 4.426e-17
Cw11 TEST VDD 1.3962e-16
Cw12 TEST VSS 1.3648e-16
Cw13 TEST bias_n 3.764e-17
Cw14 TEST bias_p 8.812e-17
Cw15 TEST n1 1.3598e-16
Cw16 VDD VSS 1.90722e-15
Cw17 VDD bias_n 6.0732e-16
Cw18 VDD bias_p 7.3376e-16
Cw19 VDD mp1 3.05e-18
Cw20 VDD n1 2.6547e-16
Cw21 VDD n2 2.4064e-16
Cw22 VDD q 5.3468e-16
Cw23 VDD qb 3.7391e-16
Cw24 VSS bias_n 9.0293e-16
Cw25 VSS bias_p 3.2987e-16
Cw26 VSS enable 4.25e-18
Cw27 VSS hold 4.25e-18
Cw28 VSS mn2 3.13e-18
Cw29 VSS n1 2.7545e-16
Cw30 VSS n2 1.8747e-16
Cw31 VSS q 2.0123e-16
Cw32 VSS qb 5.434e-16
Cw33 bias_n bias_p 1.3302e-16
Cw34 bias_n n1 1.8565e-16
Cw35 bias_n n2 2.431e-17
Cw36 bias_p n1 4.119e-17
Cw37 enable qb 1.66e-18
Cw38 hold qb 2.25e-18
Cw39 mn2 n2 1.43e-18
Cw40 mp1 n1 1.43e-18
Cw41 n1 n2 8.914e-17
Cw42 n2 q 1.011e-17
Cw43 n2 qb 1.0822e-16
Cw44 q qb 1.7801e-16
.ends flare_sensor_s1
