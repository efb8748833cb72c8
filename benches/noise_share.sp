Irinc CG device's share of output noise at the trimmed code, schematic core

.include benches/fixtures.spice
.include cells/irinc.spice
.include benches/operating_point.spice

VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
BTEMP tcorner 0 V=temper

* antenna source, 50 ohm, noiseless: its 290 K noise is added in the figure
VSRC src 0 dc 0 ac 1
RSRC src drive 50 noisy=0
XBOARD drive rfin rf_board

* test port idle, normal mode
RTEST testin 0 50
VTEST_EN test_en 0 0

* trim pins strapped to the supply, code set below
ETRIM3 trim3 0 vdd 0 1
ETRIM2 trim2 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM0 trim0 0 vdd 0 0

XDUT rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd 0 irinc
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load
XMETERS detp detn detr detector_meters

* load probes for the current check, idle elsewhere
ILOADP 0 outp dc 0 ac 0
ILOADN 0 outn dc 0 ac 0

.control
* read the corner, trim as the tester does and hold the code
source $ROOT/benches/trim_search.ctl

* check the stage currents at the held code
source $ROOT/benches/stage_currents.ctl

* noise over the band, referred to a 50 ohm source at 290 K
noise v(outp,outn) vsrc lin 27 0.2e9 1.5e9 1
* the spectra sit in the plot before the integrated one
setplot previous
let source_density = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum^2/source_density)
let nf_max = vecmax(nf)
let nf_low = nf[0]
let nf_1g = nf[16]
let nf_high = nf[26]
* The share names the schematic's M_CG, so this deck runs with the core as schematic.
let cg_share = {onoise_n.xdut.xcore.xcg.xmcg.nsg13_lv_nmos}^2/onoise_spectrum^2
let cg_share_low = cg_share[0]
let cg_share_1g = cg_share[16]
let cg_share_high = cg_share[26]
echo "cg_noise_share_0g2 = $&cg_share_low"
echo "cg_noise_share_1g = $&cg_share_1g"
echo "cg_noise_share_1g5 = $&cg_share_high"
echo "nf_0g2_db = $&nf_low"
echo "nf_1g_db = $&nf_1g"
echo "nf_1g5_db = $&nf_high"
echo "nf_max_db = $&nf_max"
.endc
.end
