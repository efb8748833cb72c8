* Test-mode envelope detectors

.subckt envelope_detector in out enable_b vbp vdd vss
* Junction areas are left to the kit model (as/ad unset).

* input coupling and gate bias
XCC in gate cap_cmim w=12u l=12u                   ; 0.22 pF, ten times the gate so its spread hardly moves the slope
XRB gate vbias vss rppd w=0.5u l=38u b=0           ; 20 kohm, far above 1/(omega C) at the gate

* detecting follower
XMD1 vdd gate source vss sg13_lv_nmos w=4u l=0.25u ng=1   ; gm/Id near 24 at 5 uA, weak inversion
XMD2 vdd gate source vss sg13_lv_nmos w=4u l=0.25u ng=1
XMS1 source vsink vss vss sg13_lv_nmos w=2u l=8u ng=1     ; two of five sink units, 10 uA; long so its Vt spread stays under 1% of slope
XMS2 source vsink vss vss sg13_lv_nmos w=2u l=8u ng=1
XCH source vss cap_cmim w=16u l=16u                ; 0.39 pF hold, C/gm about 2 ns

* output filter
XRF1 source filter vss rppd w=0.5u l=19u b=0       ; 10 kohm
XCF1 filter vss cap_cmim w=11.5u l=11.5u           ; 0.2 pF, 2 ns
XRF2 filter out vss rppd w=0.5u l=19u b=0          ; 10 kohm, the pair drops 2% into 1 Mohm
XCF2 out vss cap_cmim w=10u l=10u                  ; 0.15 pF, 1.5 ns

* gate bias replica, five copies of the follower at 25 uA
XMU1 unit1 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMEN1 unit1 enable_b vbias vdd sg13_lv_pmos w=4u l=0.13u ng=1    ; wide for a small drop under body effect
XMR1 vbias vbias shift vss sg13_lv_nmos w=4u l=0.25u ng=1
XMR2 vbias vbias shift vss sg13_lv_nmos w=4u l=0.25u ng=1
XMR3 vbias vbias shift vss sg13_lv_nmos w=4u l=0.25u ng=1
XMR4 vbias vbias shift vss sg13_lv_nmos w=4u l=0.25u ng=1
XMR5 vbias vbias shift vss sg13_lv_nmos w=4u l=0.25u ng=1
XRX shift vss vss rppd w=1u l=30u b=0              ; 8 kohm, 0.2 V under the follower source
XCB vbias vss cap_cmim w=12u l=12u                 ; 0.2 pF decoupling

* sink reference, five copies of the sink at 25 uA
XMU2 unit2 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMEN2 unit2 enable_b vsink vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMK1 vsink vsink vss vss sg13_lv_nmos w=2u l=8u ng=1    ; same unit as the sinks, 16 um2 each for matching
XMK2 vsink vsink vss vss sg13_lv_nmos w=2u l=8u ng=1
XMK3 vsink vsink vss vss sg13_lv_nmos w=2u l=8u ng=1
XMK4 vsink vsink vss vss sg13_lv_nmos w=2u l=8u ng=1
XMK5 vsink vsink vss vss sg13_lv_nmos w=2u l=8u ng=1

* off-state clamps
XMOFF1 vbias enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOFF2 vsink enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOFF3 out enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire load estimate
CWGATE gate vss 3f
CWSRC source vss 5f
CWOUT out vss 10f
.ends

.subckt detectors outp outn tap detp detn detr test_en vbp vdd vss
* enable inverter
XMINVP enable_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMINVN enable_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* one detector on each output and on the tap
XDETP outp detp enable_b vbp vdd vss envelope_detector
XDETN outn detn enable_b vbp vdd vss envelope_detector
XDETR tap detr enable_b vbp vdd vss envelope_detector

* wire load estimate
CWIN1 outp vss 5f
CWIN2 outn vss 5f
CWIN3 tap vss 5f
CWEN enable_b vss 5f
.ends
