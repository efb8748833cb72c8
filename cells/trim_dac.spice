* Trim current DAC

.subckt trim_dac trim3 trim2 trim1 trim0 vbp idac vdd vss
* junction areas are left to the kit model (as/ad unset)
* Code c gives 24 + c units, so a step near balance is about 0.1 to 0.2 dB. The extracted core balances
* near code 6 at tt and code 7 at ss, and mismatch moved the balance by up to 6 units in 100 samples.

* fixed units
XMF1 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2    ; exactly the bias unit, repeated so each draws its own mismatch
XMF2 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF3 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF4 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF5 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF6 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF7 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF8 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF9 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF10 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF11 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF12 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF13 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF14 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF15 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF16 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF17 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF18 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF19 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF20 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF21 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF22 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF23 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMF24 idac vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* switched units, weight 8 (8 units)
XMB3_1 node3 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMB3_2 node3 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMB3_3 node3 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMB3_4 node3 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMB3_5 node3 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMB3_6 node3 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMB3_7 node3 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMB3_8 node3 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* switched units, weight 4 (4 units)
XMB2_1 node2 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMB2_2 node2 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMB2_3 node2 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMB2_4 node2 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* switched units, weight 2 (2 units)
XMB1_1 node1 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMB1_2 node1 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* switched units, weight 1 (1 unit)
XMB0_1 node0 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* steer bit 3 into idac or dump it to vss
* Switch bulks sit on their own sources in separate wells to avoid body effect with idac up to 0.75 V.
XMINVP3 trimb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; static input, minimum inverter
XMINVN3 trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; static input, minimum inverter
XMON3 idac trimb3 node3 node3 sg13_lv_pmos w=64u l=0.13u ng=16    ; 8 um a unit, so the drop scales to about half the 68 mV (tt) and 104 mV (ss_cold) seen at 4 um
XMOFF3 vss trim3 node3 node3 sg13_lv_pmos w=64u l=0.13u ng=16    ; same as the on switch so the node barely moves

* steer bit 2 into idac or dump it to vss
XMINVP2 trimb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; as bit 3
XMINVN2 trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; as bit 3
XMON2 idac trimb2 node2 node2 sg13_lv_pmos w=32u l=0.13u ng=8    ; scaled with the bit weight
XMOFF2 vss trim2 node2 node2 sg13_lv_pmos w=32u l=0.13u ng=8    ; scaled with the bit weight

* steer bit 1 into idac or dump it to vss
XMINVP1 trimb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; as bit 3
XMINVN1 trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; as bit 3
XMON1 idac trimb1 node1 node1 sg13_lv_pmos w=16u l=0.13u ng=4    ; scaled with the bit weight
XMOFF1 vss trim1 node1 node1 sg13_lv_pmos w=16u l=0.13u ng=4    ; scaled with the bit weight

* steer bit 0 into idac or dump it to vss
XMINVP0 trimb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; as bit 3
XMINVN0 trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; as bit 3
XMON0 idac trimb0 node0 node0 sg13_lv_pmos w=8u l=0.13u ng=2    ; scaled with the bit weight
XMOFF0 vss trim0 node0 node0 sg13_lv_pmos w=8u l=0.13u ng=2    ; scaled with the bit weight
.ends
