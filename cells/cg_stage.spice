* Common-gate matching stage

.subckt cg_stage rfin outp vbp vdd vss en
* junction areas and perimeters are left to the kit model
* Wire loads come from the extracted layout.

* matching device
XMCG outp vbcg rfin vss sg13_lv_nmos w=300u l=0.2u ng=40    ; gm + gmb = 19.4 mS at 1 mA, L=0.2u for lower Vt than 0.13u

* load, two parallel halves drawn either side of the three R_L/3 units
* Parallel halves halve the share of the heads in R_L against an R_L/3 unit, where series halves would double it.
XRLA vdd outp vss rppd w=4u l=8.26u b=0    ; 553 ohm, the pair is 276.4 ohm against 276.7 for one 4u by 4u unit at tt
XRLB vdd outp vss rppd w=4u l=8.26u b=0    ; 4u wide like the R_L/3 units, so width bias tracks

* DC sink at rfin
XMSK rfin vbsk sdeg vss sg13_lv_nmos w=60u l=0.5u ng=20    ; L=0.5u for output resistance, small drain area for rfin capacitance
XRDEG sdeg vss vss rppd w=20u l=13u b=0    ; 170 ohm, sets the sink noise near Rs/R

* bias replica, 1/20 of the CG and the sink stacked
XMU1 vbcg vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMU2 vbcg vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMCGRA vbcg vbcg rfinr vss sg13_lv_nmos w=7.5u l=0.2u ng=1    ; 2 of the 40 CG fingers, one at each end of M_CG for its centroid
XMCGRB vbcg vbcg rfinr vss sg13_lv_nmos w=7.5u l=0.2u ng=1
XMSKR rfinr vbcg sdegr vss sg13_lv_nmos w=3u l=0.5u ng=1    ; 1 of the 20 sink fingers
XRDEGR sdegr vss vss rppd w=1u l=13u b=0    ; 20 x R_DEG

* gate decoupling, 11 pF in eight units, holds the CG gate against its Cgs
XCCG1 vbcg vss cap_cmim w=30u l=30u    ; a drawn MIM is at most 30 um a side
XCCG2 vbcg vss cap_cmim w=30u l=30u
XCCG3 vbcg vss cap_cmim w=30u l=30u
XCCG4 vbcg vss cap_cmim w=30u l=30u
XCCG5 vbcg vss cap_cmim w=30u l=30u
XCCG6 vbcg vss cap_cmim w=30u l=30u
XCCG7 vbcg vss cap_cmim w=30u l=30u
XCCG8 vbcg vss cap_cmim w=30u l=30u
* Filter the sink gate because the sink noise is not cancelled.
XRSKF vbcg vbsk vss rppd w=1u l=38u b=0    ; 10 kohm
XCSK1 vbsk vss cap_cmim w=29u l=29u    ; three units, 3.8 pF, 4 MHz corner
XCSK2 vbsk vss cap_cmim w=29u l=29u
XCSK3 vbsk vss cap_cmim w=29u l=29u

* power-down, EN low
XMINVP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; static input, minimum inverter
XMINVN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOFFG vbcg enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1    ; CG gate and, through R_SKF, the sink gate; 11 pF in about 20 ns
XMOFFR rfin enb vss vss sg13_lv_nmos w=0.15u l=20u ng=1    ; about 0.5 Mohm, so M_CG's leakage lifts RFIN and turns M_CG further off; the narrowest drain keeps its load on RFIN small
.ends
