* Scaled common-source stage

.subckt cs_stage rfin outn idac vdd vss vbpcs en
* junction areas and perimeters are left to the kit model
* Wire loads come from the extracted layout.

* input coupling, 10 pF in eight units
* The bottom plates of a 20 pF C_C added about 0.17 pF at RF to the input and took most of the S11 margin.
XCC1 rfin gcs cap_cmim w=29u l=29u    ; a drawn MIM is at most 30 um a side
XCC2 rfin gcs cap_cmim w=29u l=29u
XCC3 rfin gcs cap_cmim w=29u l=29u
XCC4 rfin gcs cap_cmim w=29u l=29u
XCC5 rfin gcs cap_cmim w=29u l=29u
XCC6 rfin gcs cap_cmim w=29u l=29u
XCC7 rfin gcs cap_cmim w=29u l=29u
XCC8 rfin gcs cap_cmim w=29u l=29u
XRG idac gcs vss rppd w=1u l=38u b=0    ; 10 kohm, 0.1 us settling after a code step

* amplifier and cascode
* M_CS runs near 13.5 uA/um because its input capacitance is n G/wT, which sets S11 at 1.5 GHz.
XMCS cas gcs vss vss sg13_lv_nmos w=320u l=0.13u ng=32    ; n = 3 at code 8, about 4.2 mA with the replica's 6 fingers
XMCAS outn vcas cas vss sg13_lv_nmos w=320u l=0.13u ng=32    ; same width keeps OUTN's pole near OUTP's

* load, three R_L units
XRL1 vdd outn vss rppd w=4u l=4u b=0
XRL2 vdd outn vss rppd w=4u l=4u b=0
XRL3 vdd outn vss rppd w=4u l=4u b=0
* Gate capacitance rather than a MIM, so that the OUTN pole follows the mixer gates on both outputs over process.
XCOUT vss outn vss vss sg13_lv_nmos w=24u l=1u ng=4    ; 0.30 pF in inversion, matches the OUTN time constant to OUTP

* replica, 1/5 of the CS and cascode, as three two-finger units like those of M_CS
* Each unit meets its cascode on its own line between the rows, so each has its own casr.
XMCSR1 casr1 idac vss vss sg13_lv_nmos w=20u l=0.13u ng=2    ; same finger and length as M_CS, so the 1/5 ratio holds over corners
XMCSR2 casr2 idac vss vss sg13_lv_nmos w=20u l=0.13u ng=2
XMCSR3 casr3 idac vss vss sg13_lv_nmos w=20u l=0.13u ng=2
XMCASR1 idac vcas casr1 vss sg13_lv_nmos w=20u l=0.13u ng=2    ; holds the replica drain at the CS drain level
XMCASR2 idac vcas casr2 vss sg13_lv_nmos w=20u l=0.13u ng=2
XMCASR3 idac vcas casr3 vss sg13_lv_nmos w=20u l=0.13u ng=2

* cascode gate
* Feed it from vbpcs so the CS drain stays near 0.24 V over temperature, because its gds moved the gain.
XMU1 vcas vbpcs vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMVC vcas vcas vcasr vss sg13_lv_nmos w=3u l=0.13u ng=1    ; near the cascode current density at one unit
XRVC vcasr vss vss rppd w=1u l=40u b=0    ; 10.5 kohm, puts the CS drain near 0.24 V
* Hold the cascode gate against OUTN through Cgd down to 0.2 GHz.
XCVC1 vcas vss cap_cmim w=29u l=29u    ; three units, 3.8 pF
XCVC2 vcas vss cap_cmim w=29u l=29u
XCVC3 vcas vss cap_cmim w=29u l=29u

* constant-gm loop of CS-type devices for the trim DAC gate
* The loop holds gm of a CS slice against an rppd resistor, so the CS gain tracks R_L/R over temperature.
XMP1A vgn vbpcs vdd vdd sg13_lv_pmos w=32u l=1u ng=8    ; four DAC units in one device, 100 uA
XMP1B vgn vbpcs vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMP1C vgn vbpcs vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMP1D vgn vbpcs vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMP2A vbpcs vbpcs vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMP2B vbpcs vbpcs vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMP2C vbpcs vbpcs vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMP2D vbpcs vbpcs vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMN1 loop1 vgn vss vss sg13_lv_nmos w=30u l=0.13u ng=4    ; replica density at 400 uA; its Vt spread set the untrimmed spread at 7.5 um
XMC1 vgn vcas loop1 vss sg13_lv_nmos w=30u l=0.13u ng=4    ; drain at the CS drain level, like the replica
XMN2A loop2 vgn nr vss sg13_lv_nmos w=30u l=0.13u ng=4    ; four copies of MN1
XMN2B loop2 vgn nr vss sg13_lv_nmos w=30u l=0.13u ng=4
XMN2C loop2 vgn nr vss sg13_lv_nmos w=30u l=0.13u ng=4
XMN2D loop2 vgn nr vss sg13_lv_nmos w=30u l=0.13u ng=4
XMC2A vbpcs vcas loop2 vss sg13_lv_nmos w=30u l=0.13u ng=4
XMC2B vbpcs vcas loop2 vss sg13_lv_nmos w=30u l=0.13u ng=4
XMC2C vbpcs vcas loop2 vss sg13_lv_nmos w=30u l=0.13u ng=4
XMC2D vbpcs vcas loop2 vss sg13_lv_nmos w=30u l=0.13u ng=4
XRLOOP nr vss vss rppd w=4u l=3.1u b=0    ; about 0.22 kohm, 24 uA a DAC unit at tt; 3.1 um puts code 8 at balance on the RC extraction

* loop start-up
XMS1 st enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1    ; weak pull-up, off with EN low
XMS2 st vcas vss vss sg13_lv_nmos w=2u l=1u ng=1    ; overpowers MS1 once vcas is up
XMS3 vbpcs st vss vss sg13_lv_nmos w=4u l=0.13u ng=1    ; pulls vbpcs down while st is high, strong against the 128 um diode
* Sense vcas, not vgn, because the loop cascodes block all current until vcas is up.
XCP vbpcs vdd cap_cmim w=30u l=30u    ; 1.35 pF to vdd so supply steps keep the Vsg of the loop and DAC units

* power-down, EN low
* The loop starts from the same state as after a supply ramp, with every gate on its off rail.
XMINVP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; static input, minimum inverter
XMINVN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOFFL vbpcs en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; loop mirror, DAC units and cascode feed off
XMOFFN vgn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; loop pair off
XMOFFC vcas enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1    ; cascode gates and C_VC
XMOFFI idac enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1    ; DAC output and, through R_G, the M_CS gate
XMOFFS st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; start-up held off
.ends
