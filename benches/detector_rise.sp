Irinc detectors alone: rise of each detector and their match

.include benches/fixtures.spice
.include cells/bias.spice

VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
ETEST test_en 0 vdd 0 1

* global bias and the three detectors, enabled
XBIAS vbp en vdd 0 bias
XDET outp outn tap detp detn detr test_en vbp vdd 0 detectors
XMETERS detp detn detr detector_meters

* one 1 GHz tone of 55 mV peak into all three inputs
* Each input sees about the output's own source resistance and 0.27 pF of its load.
VTONE tone 0 dc 0.6 sin(0.6 55m 1e9 60n)
RP tone outp 280
RN tone outn 280
RT tone tap 280
CP outp 0 270f
CN outn 0 270f
CT tap 0 270f

.control
* baselines before the tone, rises after 90 ns of settling
tran 10p 160n 0 1n
meas tran base_p find v(detp) at=58n
meas tran base_n find v(detn) at=58n
meas tran base_r find v(detr) at=58n
meas tran level_p avg v(detp) from=150n to=160n
meas tran level_n avg v(detn) from=150n to=160n
meas tran level_r avg v(detr) from=150n to=160n
let rise_p = 1000*(level_p - base_p)
let rise_n = 1000*(level_n - base_n)
let rise_r = 1000*(level_r - base_r)
echo "rise_p_mv = $&rise_p"
echo "rise_n_mv = $&rise_n"
echo "rise_r_mv = $&rise_r"

* largest pairwise difference in percent of the smaller rise
let rises = vector(3)
let rises[0] = rise_p
let rises[1] = rise_n
let rises[2] = rise_r
let low = vecmin(rises)
let high = vecmax(rises)
let mismatch_pct = 100*(high - low)/low
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
