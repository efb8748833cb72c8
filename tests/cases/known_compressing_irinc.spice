* Known-answer stand-in that compresses, for the 1 dB compression bench test

.subckt irinc rfin outp outn testin test_en trim3 trim2 trim1 trim0 detp detn detr vdd vss
RIN rfin vss 50

* each output limits at 0.2 V as a hyperbolic tangent, balanced at every code
BP outp vss V = 0.2*tanh(3.5*v(rfin)/0.2)
BN outn vss V = -0.2*tanh(3.5*v(rfin)/0.2)
RSUPPLY vdd vss 1.2k
RDETP detp vss 1k
RDETN detn vss 1k
RDETR detr vss 1k
.ends
