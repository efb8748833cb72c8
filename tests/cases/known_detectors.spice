* Known-answer stand-ins for the bias and the detectors, for the matching bench test
* Each detector gives 0.2 V plus its own coefficient times the square of its input.

.subckt bias vbp en vdd vss
RBIAS vbp vss 10k
.ends

.subckt detectors outp outn tap detp detn detr test_en vbp vdd vss slope_p=1 slope_n=1.02 slope_r=0.99
BDETP detp vss V = 0.2 + slope_p*(v(outp) - 0.6)^2
BDETN detn vss V = 0.2 + slope_n*(v(outn) - 0.6)^2
BDETR detr vss V = 0.2 + slope_r*(v(tap) - 0.6)^2
.ends
