* Known-answer stand-in for the macro in the start-up bench
* It draws VDD over load ohms at the operating point and a fraction settle of that in every
* transient.
.subckt irinc rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd vss settle=1 load=200
BLOAD vdd vss I = v(vdd,vss)/load*(time > 0 ? settle : 1)
ROUTP outp vdd 200
ROUTN outn vdd 200
RIN rfin vss 50
RDETP detp vss 1k
RDETN detn vss 1k
RDETR detr vss 1k
.ends
