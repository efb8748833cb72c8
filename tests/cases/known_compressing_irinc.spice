* Known-answer stand-in that compresses, for the 1 dB compression bench test

.subckt irinc rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd vss
RIN rfin vss 50

* each output limits at 0.2 V as a hyperbolic tangent, balanced at every code
BP signalp vss V = 0.2*tanh(3.5*v(rfin)/0.2)
BN signaln vss V = -0.2*tanh(3.5*v(rfin)/0.2)

* outputs at RF through 1 nF, loads of 200 ohm at DC: 1 mA CG and 3 mA CS
CP signalp outp 1n
CN signaln outn 1n
RLOADP vdd outp 200 noisy=0
RLOADN vdd outn 200 noisy=0
ICG outp vss 1m
ICS outn vss 3m
RDETP detp vss 1k
RDETN detn vss 1k
RDETR detr vss 1k
.ends
