* Test tone attenuator and tap

.subckt test_atten testin rfin tap test_en en test_on vdd vss
* Junction areas are left to the kit model (as/ad unset).

* injection resistor, 2/3 of the tap's 2 kohm unit (1.34 kohm): three pairs in parallel
* It takes the tap's unit so that both divide alike over the corners, 2% under the 1.36 kohm
* that sets -30 dBm at rfin with the switch and DC block.
XRINJ1A testin inject1 vss rppd w=1u l=7.5u b=0
XRINJ1B inject1 inject vss rppd w=1u l=7.5u b=0
XRINJ2A testin inject2 vss rppd w=1u l=7.5u b=0
XRINJ2B inject2 inject vss rppd w=1u l=7.5u b=0
XRINJ3A testin inject3 vss rppd w=1u l=7.5u b=0
XRINJ3B inject3 inject vss rppd w=1u l=7.5u b=0

* test mode only while EN is high, test_on = test_en and en
XMNP1 test_onb test_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; static inputs, minimum NAND
XMNP2 test_onb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNN1 test_onb test_en nand vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNN2 nand en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMINVP test_on test_onb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; drives the switch gate and the detectors' inverter
XMINVN test_on test_onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* injection switch
XMSW inject test_on blocked vss sg13_lv_nmos w=10u l=0.13u ng=2   ; about 60 ohm on, 4% of R_INJ, 20 fF at each side

* DC block into rfin
XCDC rfin blocked cap_cmim w=26u l=26u             ; 1 pF, 40 times the switch side load, top plate on rfin
XRDC blocked vss vss rppd w=0.5u l=96u b=0          ; 50 kohm holds the switch at 0 V DC

* tap divider, 5 units over 2 in parallel for 1/11
XRT1 testin top1 vss rppd w=1u l=7.5u b=0          ; 2 kohm unit
XRT2 top1 top2 vss rppd w=1u l=7.5u b=0
XRT3 top2 top3 vss rppd w=1u l=7.5u b=0
XRT4 top3 top4 vss rppd w=1u l=7.5u b=0
XRT5 top4 tap vss rppd w=1u l=7.5u b=0
XRB1 tap vss vss rppd w=1u l=7.5u b=0
XRB2 tap vss vss rppd w=1u l=7.5u b=0
.ends
