.subckt flare_bipolar C B E VSS
X0 C B E VSS npn13G2 Nx=1
.ends

.subckt flare_small A B Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.65u l=0.13u
X1 Y A mid VSS sg13_lv_nmos w=0.3u l=0.13u
X2 mid B VSS VSS
+ sg13_lv_nmos w=0.3u
+ l=0.13u
X3 Y B VDD VDD sg13_lv_pmos w=0.65u l=0.13u
* a gate capacitor with drain and source on its body
X4 VDD Y VDD VDD sg13_lv_pmos w=1u l=1u
* drain on its body, source on mid
X5 VSS A mid VSS sg13_lv_nmos w=0.15u l=0.13u
C0 Y VSS 1.2e-16
C1 mid
+ VSS 3.4e-17
.ends
