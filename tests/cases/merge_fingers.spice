* Magic-style extraction with fingers turned both ways
.subckt cell vdd vss a b g
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.34p ps=2.3u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.34p pd=2.3u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.34p ps=2.3u w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.34p ps=2.3u w=2u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.34p ps=2.3u w=2u l=0.26u pre_layout=0
X5 vdd g a vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 a vss vss rppd l=8.93u w=2u
Cw0 a vss 1.5e-15
.ends cell
