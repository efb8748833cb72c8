* Bench fixtures

* passive mixer switch gates on one output
.subckt mixer_load out vss
XM1 vss out vss vss sg13_lv_nmos w=16u l=0.13u
XM2 vss out vss vss sg13_lv_nmos w=16u l=0.13u
XM3 vss out vss vss sg13_lv_nmos w=16u l=0.13u
XM4 vss out vss vss sg13_lv_nmos w=16u l=0.13u
.ends

* board side of the antenna pin
* The 1 nF block settles in 50 ns through the source, so a supply ramp can be simulated.
.subckt rf_board drive rfin
CBLOCK drive rfin 1n
CPAD rfin 0 200f
.ends

* tester meters on the detector outputs
.subckt detector_meters detp detn detr
RMETERP detp 0 1meg
RMETERN detn 0 1meg
RMETERR detr 0 1meg
.ends
