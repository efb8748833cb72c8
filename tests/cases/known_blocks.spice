* Known-answer stand-ins for the bias cell and the test attenuator, for the block bench tests

* Bias: vbp and the loop's labelled nets at fixed levels, the start-up node at 0 V.
.subckt bias vbp en vdd vss
RVBP vdd vbp 10k
RVBP2 vbp vss 10k
RVPC vdd vpc 1k
RVGN vgn vss 1k
RVCAS vcas vss 1k
RST st vss 1k
.ends

* Test attenuator: in test mode a current of 1 mS times TESTIN into RFIN, scaled by TEST_EN over
* the supply, and TAP at a tenth of TESTIN; with TEST_EN low only a capacitance of cin on RFIN
.subckt test_atten testin rfin tap test_en en test_on vdd vss cin=20f tap_gain=0.1
BINJ vss rfin I = 1e-3*v(testin,vss)*v(test_en,vss)/v(vdd,vss)
ETAP tap vss testin vss {tap_gain}
CIN rfin vss {cin}
RON test_on vss 1k
.ends
