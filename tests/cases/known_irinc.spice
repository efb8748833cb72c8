* Known-answer stand-in for the macro, for the bench tests

.subckt irinc rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd vss balance=10 supply_shift=0 temp_shift=0 lag=0 cin=0
* 50 ohm input of two noisy halves, and a pin capacitance
RIN rfin vss 100
RHALF rfin vss 100
CIN rfin vss {cin}

* all-pass copy of RFIN for OUTN, a lag of 2 atan(2 pi f lag) at unit gain
EBUFFER buffer vss rfin vss 1
RLAG buffer lagged 1k noisy=0
CLAG lagged vss {lag/1000}

* OUTP is 3.5 times RFIN, OUTN balances it at the balance code and moves 5% a code
* The balance code moves by supply_shift a volt above 1.2 V and by temp_shift a degree above 27 C.
EP signalp vss rfin vss 3.5
BN signaln vss V = -3.5*(2*v(lagged) - v(buffer))*(1 + 0.05*((8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/v(vdd) - {balance} - {supply_shift}*(v(vdd) - 1.2) - {temp_shift}*(temper - 27)))

* outputs at RF through 1 nF, loads of 200 ohm at DC: 1 mA CG and 3 mA CS
CP signalp outp 1n
CN signaln outn 1n
RLOADP vdd outp 200 noisy=0
RLOADN vdd outn 200 noisy=0
ICG outp vss 1m
ICS outn vss 3m

* detector outputs idle
RDETP detp vss 1k
RDETN detn vss 1k
RDETR detr vss 1k
.ends
