* Noise-cancelling core

.subckt nc_core rfin outp outn trim3 trim2 trim1 trim0 en vbp vdd vss
XCG rfin outp vbp vdd vss en cg_stage
XCS rfin outn idac vdd vss vbpcs en cs_stage
* trim units mirror the CS loop, not the global bias
XDAC trim3 trim2 trim1 trim0 vbpcs idac vdd vss trim_dac
.ends
