* hardened loop of two triple-well inverters written from the isolated-well description
.subckt flare_hardened_loop_triple Q QB VDD VSS
XMMS1_P1_1 s1_kp Q VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XMMS1_P2_1 QB Q s1_kp s1_kp sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XMMS1_PS QB VSS s1_kp s1_kp sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMS1_N1_1 s1_kn Q VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
XMMS1_N2_1 QB Q s1_kn s1_kn sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
XMMS1_NS QB VDD s1_kn s1_kn sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMMS2_P1_1 s2_kp QB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XMMS2_P2_1 Q QB s2_kp s2_kp sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
XMMS2_PS Q VSS s2_kp s2_kp sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMS2_N1_1 s2_kn QB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
XMMS2_N2_1 Q QB s2_kn s2_kn sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
XMMS2_NS Q VDD s2_kn s2_kn sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
