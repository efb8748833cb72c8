* merge test netlist: transistors outside any subcircuit
X0 a g vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u
