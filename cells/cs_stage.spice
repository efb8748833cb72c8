* Scaled common-source stage

.subckt cs_stage rfin outn idac vbp vdd vss
* junction areas and perimeters are left to the kit model

* input coupling, 20 pF
* Use 20 pF rather than 10 pF because the M_CS gate is about 2 pF with its Miller term.
XCC1 rfin gcs cap_cmim w=41u l=41u
XCC2 rfin gcs cap_cmim w=41u l=41u
XCC3 rfin gcs cap_cmim w=41u l=41u
XCC4 rfin gcs cap_cmim w=41u l=41u
XCC5 rfin gcs cap_cmim w=41u l=41u
XCC6 rfin gcs cap_cmim w=41u l=41u
XCC7 rfin gcs cap_cmim w=41u l=41u
XCC8 rfin gcs cap_cmim w=41u l=41u
XRG idac gcs vss rppd w=1u l=38u b=0    ; 10 kohm, 0.2 us settling after a code step

* amplifier and cascode
XMCS cas gcs vss vss sg13_lv_nmos w=720u l=0.13u ng=72    ; balances the CG path at code 8, narrower costs gain, wider costs S11
XMCAS outn vcas cas vss sg13_lv_nmos w=720u l=0.13u ng=72    ; same width keeps OUTN's pole near OUTP's

* load, five R_L units
XRL1 vdd outn vss rppd w=4u l=4u b=0
XRL2 vdd outn vss rppd w=4u l=4u b=0
XRL3 vdd outn vss rppd w=4u l=4u b=0
XRL4 vdd outn vss rppd w=4u l=4u b=0
XRL5 vdd outn vss rppd w=4u l=4u b=0
XCOUT outn vss cap_cmim w=19u l=19u    ; 0.55 pF, matches the OUTN time constant to OUTP

* replica, 1/8 of the CS and cascode
XMCSR casr idac vss vss sg13_lv_nmos w=90u l=0.13u ng=9
XMCASR idac vcas casr vss sg13_lv_nmos w=90u l=0.13u ng=9    ; holds the replica drain at the CS drain level

* cascode gate
XMU1 vcas vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMVC vcas vcas vcasr vss sg13_lv_nmos w=3u l=0.13u ng=1    ; near the cascode current density at one unit
XRVC vcasr vss vss rppd w=1u l=31u b=0    ; 8 kohm, puts the CS drain near 0.2 V
XCVC vcas vss cap_cmim w=50u l=50u

* wire load estimate
C1 gcs vss 20f
C2 cas vss 30f
C3 outn vss 30f
.ends
