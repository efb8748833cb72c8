* Known-answer stand-in for the macro with EN and test mode, for the off, wake-up and settling bench tests

.subckt irinc rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd vss wake=0.3u code_tau=100n leak=3meg code_gain=0.05 cs_step=0.01 supply_coupling=0.1 det_tau=5n
* enable as a fraction, and the gain's return after EN rises with time constant wake
BON on vss V = min(max(v(en)/v(vdd), 0), 1)
RWAKE on awake 1k noisy=0
CWAKE awake vss {wake/1000}

* input of 50 ohm while on and nothing but the pad when off
BIN rfin vss I = v(rfin)*v(on)/50
RHOLD rfin vss 1g noisy=0

* OUTP is 3.5 times RFIN and OUTN balances it, both scaled by the return
* OUTP alone takes supply_coupling of VDD, and OUTN's coupling is half OUTP's.
BP signalp vss V = 3.5*v(rfin)*v(awake) + {supply_coupling}*v(vdd)
BN signaln vss V = -3.5*v(rfin)*v(awake)
CP signalp outp 1n
CN signaln outn 0.5n
RLOADP vdd outp 200 noisy=0
RLOADN vdd outn 200 noisy=0
BCG outp vss I = 1m*v(on)
BCS outn vss I = 3m*v(on)*(1 + {cs_step}*(v(code) - 8))

* leakage that stays with EN low
RLEAK vdd vss {leak}

* trim code filtered with time constant code_tau
BCODE code vss V = (8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/v(vdd)
RCODE code code_slow 1k noisy=0
CCODE code_slow vss {code_tau/1000}

* test mode only with EN high; the tone's envelope from a detector of time constant det_tau
BTEST testing vss V = v(on)*min(max(v(test_en)/v(vdd), 0), 1)
BRECT rectified vss V = abs(v(testin))*v(testing)
RENV rectified envelope 1k noisy=0
CENV envelope vss {det_tau/1000}

* detectors: 0.1 V baselines in test mode; OUTP's rise moves 5% a code from code 8
BDETP detp vss V = v(testing)*(0.1 + 0.02*v(envelope)*(1 + {code_gain}*(v(code_slow) - 8)))
BDETN detn vss V = v(testing)*(0.1 + 0.02*v(envelope))
BDETR detr vss V = v(testing)*(0.1 + 0.03*v(envelope))
.ends
