* Known-answer stand-ins for the core and its bias, for the core bench test

.subckt bias vbp en vdd vss
* the bias loops' nets that the bench's node sets name
RVPC vdd vpc 1k
RVGN vgn vss 1k
RVCAS vcas vss 1k
RVBP vdd vbp 1k
.ends

.subckt nc_core rfin outp outn trim3 trim2 trim1 trim0 en vbp vdd vss balance=10 lag=0 cin=0 cs_gain=3.5
* 50 ohm input of two noisy halves, and a pin capacitance
RIN rfin vss 100
RHALF rfin vss 100
CIN rfin vss {cin}

* the labelled bias nets that the node sets name
RIDAC vdd idac 1k
RIDACB idac vss 1k
RVBPCS vdd vbpcs 1k

* all-pass copy of RFIN for OUTN, a lag of 2 atan(2 pi f lag) at unit gain
EBUFFER buffer vss rfin vss 1
RLAG buffer lagged 1k noisy=0
CLAG lagged vss {lag/1000}

* OUTP is 3.5 times RFIN, OUTN is cs_gain times it at the balance code and moves 5% a code
EP signalp vss rfin vss 3.5
BN signaln vss V = -{cs_gain}*(2*v(lagged) - v(buffer))*(1 + 0.05*((8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/v(vdd) - {balance}))

* outputs at RF through 1 nF, 200 ohm loads at DC
CP signalp outp 1n
CN signaln outn 1n
RLOADP vdd outp 200 noisy=0
RLOADN vdd outn 200 noisy=0
.ends
