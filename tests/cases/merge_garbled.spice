* merge test netlist: a transistor parameter without its value
.subckt broken a g vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps w=5u l=0.13u
.ends
