* merge test netlist: two devices of four fingers, one finger with edge diffusion
.subckt pair a b g vdd vss
X0 a g mid vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u pre_layout=0
X1 mid g a vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u pre_layout=0
X2 a g mid vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u pre_layout=0
X3 mid g a vss sg13_lv_nmos ad=1.8p pd=10u as=1p ps=6u w=5u l=0.13u pre_layout=0
X4 b vss vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=1u pre_layout=0 M=2
X5 vdd vss b vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=1u pre_layout=0
X6 b g vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=1u pre_layout=0
X7 a b vss rppd l=4u w=4u
C0 a vss 1.5f
C1 mid vss 0.5f
Rfloat0 net_1 0 1e15
.ends
