* Test-mode envelope detectors

.subckt envelope_detector in out vbias vsink enable_b vdd vss
* Junction areas are left to the kit model (as/ad unset).

* input coupling and gate bias
XCC in gate cap_cmim w=16u l=16u                   ; 0.38 pF, 20 times the gate so the spread of the gate's own capacitance hardly moves the slope
XRB gate vbias vss rppd w=0.5u l=38u b=0           ; 20 kohm; shorter loads the RF node more, longer adds spreading capacitance at the gate

* detecting follower
XMD1 follow gate source vss sg13_lv_nmos w=6u l=0.25u ng=1   ; weak inversion at 1.5 uA (gm/Id near 29), so the rise hardly follows the current
XMD2 follow gate source vss sg13_lv_nmos w=6u l=0.25u ng=1
XMS1 source vsink vss vss sg13_lv_nmos w=4u l=32u ng=1    ; 2.6 uA sink in strong inversion (gm/Id near 6); 128 um2 keeps its spread near 0.2% of current
XCH source vss cap_cmim w=12u l=12u                ; 0.22 pF hold, 5 mV pp ripple at 1 GHz

* follower supply, cut when off
* The followers leaked 0.15 uA each detector at ff, 85 C with their sources clamped to 0 V.
XMHDR follow enable_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; drops about 3 mV at the followers' 3 uA
XCFOL follow vss cap_cmim w=8u l=8u                 ; 96 fF, holds the follower drains at RF

* output filter
XRF1 source filter vss rppd w=0.5u l=9.5u b=0      ; 5 kohm
XCF1 filter vss cap_cmim w=8u l=8u                 ; 96 fF, 0.5 ns
XRF2 filter out vss rppd w=0.5u l=9.5u b=0         ; 5 kohm, the pair drops 1% into 1 Mohm
XCF2 out vss cap_cmim w=7u l=7u                    ; 74 fF, 0.4 ns

* off-state clamp
XMOFF3 out enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

.subckt detectors outp outn tap detp detn detr test_en vbp vdd vss
* enable inverter
XMINVP enable_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMINVN enable_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* gate bias replica, shared: five copies of the follower at 25 uA
XMU1 unit1 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2      ; one bias unit, 25 uA
XMEN1 unit1 enable_b vbias vdd sg13_lv_pmos w=4u l=0.13u ng=1    ; wide for a small drop under body effect
XMR1 vbias vbias shift vss sg13_lv_nmos w=6u l=0.25u ng=1
XMR2 vbias vbias shift vss sg13_lv_nmos w=6u l=0.25u ng=1
XMR3 vbias vbias shift vss sg13_lv_nmos w=6u l=0.25u ng=1
XMR4 vbias vbias shift vss sg13_lv_nmos w=6u l=0.25u ng=1
XMR5 vbias vbias shift vss sg13_lv_nmos w=6u l=0.25u ng=1
XRX shift vss vss rppd w=1u l=60u b=0              ; 16 kohm, 0.4 V: follower sources at 0.44 V, sinks 90 mV clear of saturation at ss_cold
* 2.4 pF holds the shared bias against the three tones' onset; 0.9 pF left 0.4% unsettled at 50 ns.
XCB1 vbias vss cap_cmim w=28.3u l=28.3u            ; two units, a drawn MIM is at most 30 um a side
XCB2 vbias vss cap_cmim w=28.3u l=28.3u

* sink reference, shared so that its spread is the same in the three detectors
XMU2 unit2 vbp vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1    ; a fifth of the bias unit, 5 uA
XMEN2 unit2 enable_b vsink vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMK1 vsink vsink vss vss sg13_lv_nmos w=4u l=32u ng=1    ; same unit as the sinks, two of them at 2.5 uA each
XMK2 vsink vsink vss vss sg13_lv_nmos w=4u l=32u ng=1

* off-state clamps
XMOFF1 vbias enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOFF2 vsink enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* one detector on each output and on the tap
XDETP outp detp vbias vsink enable_b vdd vss envelope_detector
XDETN outn detn vbias vsink enable_b vdd vss envelope_detector
XDETR tap detr vbias vsink enable_b vdd vss envelope_detector
.ends
