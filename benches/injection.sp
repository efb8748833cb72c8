Irinc test attenuator: injection ratio and normal-mode load on RFIN

VDD vdd 0 {vdd}
EEN en 0 vdd 0 1

* test mode
ETEST_EN test_en 0 vdd 0 1

* tester source on TESTIN, 50 ohm
VSRC src 0 dc 0 ac 1
RSRC src testin 50

XATTEN testin rfin tap test_en en test_on vdd 0 test_atten

* RFIN: the antenna's 50 ohm source and the matched CG input
RANT rfin 0 50
RCG rfin cg 50
CCG cg 0 0.3p

* TAP: the tap detector's coupling network
XCTAP tap gate cap_cmim w=16u l=16u
XRTAP gate vbias 0 rppd w=0.5u l=38u b=0
VBIAS vbias 0 0.6

* normal mode, a second copy with TEST_EN low and RFIN driven from an ideal source
VNORM_EN test_en_low 0 0
VPROBE probe 0 dc 0 ac 1
VPIN probe rfin_normal 0
RSRC_NORMAL testin_normal 0 50
XNORMAL testin_normal rfin_normal tap_normal test_en_low en test_on_normal vdd 0 test_atten
XCTAP_NORMAL tap_normal gate_normal cap_cmim w=16u l=16u
XRTAP_NORMAL gate_normal vbias 0 rppd w=0.5u l=38u b=0

* design values of RFIN over TAP, the schematic's own figure of this bench at each corner, from
* signoff sim signoff/test_atten.toml injection --corner CORNER --schematic
.param design_tt=0.37996 design_ss_hot=0.34248 design_ss_cold=0.34997 design_ff_cold=0.41975
BDESIGN design 0 V=(temper > 50) ? design_ss_hot : ((temper < 0) ? ((v(vdd) > 1.2) ? design_ff_cold : design_ss_cold) : design_tt)

.control
op
let design_dc = v(design)
set ratio_design = "$&design_dc"
ac lin 1 1e9 1e9

* The ratio follows 1/R_INJ against the fixed 50 ohm loads, so the rppd corner moves it by
* about 10%; the layout is judged against the schematic at the same corner.
let ratio = mag(v(rfin))/mag(v(tap))
let ratio_error_pct = 100*abs(ratio/$ratio_design - 1)
let ratio_spread_pct = 100*(ratio/0.37996 - 1)
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "ratio_spread_pct = $&ratio_spread_pct"

* admittance into RFIN with the block off, source on the pin only
let admittance = i(vpin)/v(rfin_normal)
let rfin_cap_ff = 1e15*imag(admittance)/(2*pi*1e9)
echo "rfin_cap_ff = $&rfin_cap_ff"
.endc
.end
