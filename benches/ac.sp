Irinc gain and S11 over the band at the trimmed code

.include benches/fixtures.spice
.include cells/irinc.spice
.include benches/operating_point.spice

VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
BTEMP tcorner 0 V=temper

* antenna source, 50 ohm
VSRC src 0 dc 0 ac 1
RSRC src drive 50
XBOARD drive pad rf_board

* pin current for the input admittance, the pad's 200 fF on the board side
VPIN pad rfin 0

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

* sweep the band, 50 MHz steps with both edges
ac lin 27 0.2e9 1.5e9
let gain = db(mag(v(outp) - v(outn))/mag(v(rfin)))
let s11 = db(mag(2*v(drive) - 1))
let gain_min = vecmin(gain)
let s11_max = vecmax(s11)
let gain_1g = gain[16]
let imbalance_1g = abs(db(v(outp)[16]) - db(v(outn)[16]))
let gain_low = gain[0]
let gain_high = gain[26]
echo "imbalance_code8_db = $code8_imbalance"
echo "imbalance_corner_db = $&imbalance_1g"
echo "gain_0g2_db = $&gain_low"
echo "gain_1g_db = $&gain_1g"
echo "gain_1g5_db = $&gain_high"
echo "gain_min_db = $&gain_min"
echo "s11_max_db = $&s11_max"

* balun phase error, the phase of -OUTP/OUTN so that it comes wrapped into -180..180
let phase_error = abs(180/pi*ph(-v(outp)/v(outn)))
let phase_error_max = vecmax(phase_error)
let phase_error_low = phase_error[0]
let phase_error_1g = phase_error[16]
let phase_error_high = phase_error[26]
echo "phase_error_0g2_deg = $&phase_error_low"
echo "phase_error_1g_deg = $&phase_error_1g"
echo "phase_error_1g5_deg = $&phase_error_high"
echo "phase_error_max_deg = $&phase_error_max"

* keep the band for the datasheet's curves
wrdata band.dat gain s11 phase_error

* admittance into RFIN behind the pad, pad excluded
let yin = i(vpin)/v(rfin)
let yin_re = 1e3*real(yin)
let pin_cap = 1e12*imag(yin)/(2*pi*real(frequency))
let yin_re_low = yin_re[0]
let yin_re_1g = yin_re[16]
let yin_re_high = yin_re[26]
let pin_cap_low = pin_cap[0]
let pin_cap_1g = pin_cap[16]
let pin_cap_high = pin_cap[26]
echo "yin_re_0g2_ms = $&yin_re_low"
echo "yin_re_1g_ms = $&yin_re_1g"
echo "yin_re_1g5_ms = $&yin_re_high"
echo "pin_cap_0g2_pf = $&pin_cap_low"
echo "pin_cap_1g_pf = $&pin_cap_1g"
echo "pin_cap_1g5_pf = $&pin_cap_high"
.endc
.end
