Irinc core alone at code 8: gain, balance, phase, match and noise

.include benches/fixtures.spice
.include cells/bias.spice

VDD vdd 0 {vdd}
EEN en 0 vdd 0 1

* antenna source, 50 ohm, noiseless: its 290 K noise is added in the figure
VSRC src 0 dc 0 ac 1
RSRC src drive 50 noisy=0
XBOARD drive pad rf_board

* pin current for the input admittance, the pad's 200 fF on the board side
VPIN pad rfin 0

* trim pins strapped to the supply, code 8
ETRIM3 trim3 0 vdd 0 1
ETRIM2 trim2 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM0 trim0 0 vdd 0 0

* core between the global bias and the mixer switches
XBIAS vbp en vdd 0 bias
XCORE rfin outp outn trim3 trim2 trim1 trim0 en vbp vdd 0 nc_core
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load

* bias loops and the core's labelled bias nets near their working state
* vbpcs and idac are labelled in the core's top cell, so these reach the extracted netlist too.
.nodeset v(xbias.vpc)={vdd-0.53} v(xbias.vgn)=0.5 v(xbias.vcas)=0.65 v(vbp)={vdd-0.62}
.nodeset v(xcore.vbpcs)={vdd-0.62} v(xcore.idac)=0.52
.nodeset v(outp)={vdd-0.28} v(outn)={vdd-0.35}

.control
op
let supply_ma = -i(vdd)*1000
echo "supply_ma = $&supply_ma"
let idac_v = v(xcore.idac)
let vbpcs_v = v(xcore.vbpcs)
echo "idac_v = $&idac_v"
echo "vbpcs_v = $&vbpcs_v"

* band at code 8, 50 MHz steps with both edges
ac lin 27 0.2e9 1.5e9
let gain = db(mag(v(outp) - v(outn))/mag(v(rfin)))
let gain_1g = gain[16]
let gain_min = vecmin(gain)
echo "gain_db = $&gain_1g"
echo "gain_min_db = $&gain_min"
* OUTP over OUTN, so its sign says which way the balance code lies from 8
let signed_imbalance_1g = db(v(outp)[16]) - db(v(outn)[16])
let imbalance_1g = abs(signed_imbalance_1g)
echo "signed_imbalance_db = $&signed_imbalance_1g"
echo "imbalance_db = $&imbalance_1g"

* balun phase error, the phase of -OUTP/OUTN so that it comes wrapped into -180..180
let phase_error = abs(180/pi*ph(-v(outp)/v(outn)))
let phase_error_max = vecmax(phase_error)
let phase_error_1g5 = phase_error[26]
echo "phase_error_1g5_deg = $&phase_error_1g5"
echo "phase_error_deg = $&phase_error_max"

* match and the pin's admittance behind the pad
let s11 = db(mag(2*v(drive) - 1))
let s11_max = vecmax(s11)
echo "s11_max_db = $&s11_max"
let yin = i(vpin)/v(rfin)
let yin_re_1g5 = 1e3*real(yin)[26]
let pin_cap_1g5 = 1e12*imag(yin)[26]/(2*pi*1.5e9)
echo "yin_re_1g5_ms = $&yin_re_1g5"
echo "pin_cap_1g5_pf = $&pin_cap_1g5"

* noise over the band, referred to a 50 ohm source at 290 K
noise v(outp,outn) vsrc lin 27 0.2e9 1.5e9 1
setplot previous
let source_density = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum^2/source_density)
let nf_max = vecmax(nf)
let nf_1g = nf[16]
echo "nf_1g_db = $&nf_1g"
echo "nf_max_db = $&nf_max"
.endc
.end
