* Constant-gm bias

.subckt bias vbp en vdd vss
* junction areas are left to the kit model (as/ad unset)

* core pmos mirror
XMP1 vgn vpc vdd vdd sg13_lv_pmos w=32u l=2u ng=4     ; wide for about 0.5 V Vsg, leaves room for the nmos cascodes at 1.08 V
XMP2 vpc vpc vdd vdd sg13_lv_pmos w=32u l=2u ng=4     ; matches MP1

* core nmos pair, 1:4
XMN1 y1 vgn vss vss sg13_lv_nmos w=4u l=2u ng=1       ; long L for matching
XMN2a y2 vgn nr vss sg13_lv_nmos w=4u l=2u ng=1       ; four repeated copies of MN1
XMN2b y2 vgn nr vss sg13_lv_nmos w=4u l=2u ng=1
XMN2c y2 vgn nr vss sg13_lv_nmos w=4u l=2u ng=1
XMN2d y2 vgn nr vss sg13_lv_nmos w=4u l=2u ng=1

* cascodes
* The nmos drains are cascoded because even at L = 2 um their Vds alone moved I_U by 5% over the supply range.
XMC1 vgn vcas y1 vss sg13_lv_nmos w=8u l=1u ng=1      ; low Vgs so MN1 to MN3 sit near 0.26 V Vds
XMC2 vpc vcas y2 vss sg13_lv_nmos w=8u l=1u ng=1      ; same as MC1
XMP4 vcas vpc vdd vdd sg13_lv_pmos w=32u l=2u ng=4    ; copy of MP2
XMNC vcas vcas vss vss sg13_lv_nmos w=2u l=2.5u ng=1  ; W/L sets vcas, trades MC3 headroom at ss_hot against MN2 at ss_cold

* core resistor
XR1 nr vss vss rppd w=1u l=19.8u b=0                  ; about 5.2 kohm, trimmed for I_U = 25 uA at tt

* output into the unit diode
XMN3 y3 vgn vss vss sg13_lv_nmos w=4u l=2u ng=1       ; copy of MN1
XMC3 vbp vcas y3 vss sg13_lv_nmos w=8u l=1u ng=1      ; same as MC1
XMP3 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2      ; exactly the unit

* start-up
XMS1 st enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1    ; weak pull-up, 0.5 to 1.3 uA once running, off with EN low
XMS2 st vgn vss vss sg13_lv_nmos w=2u l=1u ng=1       ; overpowers MS1 once vgn is up
XMS3 vpc st vss vss sg13_lv_nmos w=1u l=0.5u ng=1     ; pulls vpc to ground while st is high, off once vgn is up

* power-down, EN low
* Every gate of the loop is pulled to its off rail, so EN rising starts the loop from the
* same state as a supply ramp.
XMINVP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; static input, minimum inverter
XMINVN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOFF1 vpc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; pmos mirror off
XMOFF2 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; every unit that copies vbp off
XMOFF3 vgn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; nmos pair off
XMOFF4 vcas enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; cascodes off
XMOFF5 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; start-up held off

* decoupling to vdd so supply steps keep Vsg
XC1 vbp vdd cap_cmim w=30u l=30u                      ; about 1.35 pF
XC2 vpc vdd cap_cmim w=10u l=10u                      ; about 0.15 pF

.ends
