* Known-answer stand-in for the macro, for the bench tests

.subckt irinc rfin outp outn testin test_en trim3 trim2 trim1 trim0 detp detn detr vdd vss
* 50 ohm input of two noisy halves
RIN rfin vss 100
RHALF rfin vss 100

* OUTP is 3.5 times RFIN, OUTN balances it at code 10 and moves 5% a code
EP outp vss rfin vss 3.5
BN outn vss V = -3.5*v(rfin)*(1 + 0.05*((8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/v(vdd) - 10))

* 1 mA from 1.2 V
RSUPPLY vdd vss 1.2k

* detector outputs idle
RDETP detp vss 1k
RDETN detn vss 1k
RDETR detr vss 1k
.ends
