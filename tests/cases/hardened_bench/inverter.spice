* hardened inverters written from the isolated-well description, kit-like sizes
.subckt flare_hardened_inverter_bulk A Y VDD VSS
XMMP1_1 kp A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XMMP2_1 Y A kp kp sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XMMPS Y VSS kp kp sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMN1_1 kn A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
XMMP4 kn inb Y inb sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XMMP5_1 inb A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMN5_1 inb A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

.subckt flare_hardened_inverter_triple A Y VDD VSS
XMMP1_1 kp A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XMMP2_1 Y A kp kp sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XMMPS Y VSS kp kp sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMN2_1 Y A kn kn sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
XMMNS Y VDD kn kn sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMMN1_1 kn A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
.ends
