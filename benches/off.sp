Irinc supply current and pin levels with EN low

.include benches/fixtures.spice
.include cells/irinc.spice
.include benches/operating_point.spice

VDD vdd 0 {vdd}

* EN through the driver's 1 kohm, falling at 0.5 us
VEN en_drive 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
REN en_drive en 1k

* antenna source, 50 ohm, with a 0 dBm tone from 8 to 8.2 us while off
VSRC src 0 dc 0 ac 1
BANTENNA tone_src src V=(time > 8u && time < 8.2u) ? 0.632*sin(2*pi*1e9*time) : 0
RSRC tone_src drive 50
XBOARD drive pad rf_board
VPIN pad rfin 0

* test mode asked for throughout, and a 0 dBm tone at TESTIN from 7 to 7.2 us
* EN low must override both.
VTEST_EN test_en 0 {vdd}
BTONE tone 0 V=(time > 7u && time < 7.2u) ? 0.632*sin(2*pi*1e9*time) : 0
RTEST tone testin 50

* trim pins at code 8, every bit flipped to code 7 at 6 us
VTRIM3 trim3 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
VTRIM2 trim2 0 pwl(0 0 6u 0 6.001u {vdd})
VTRIM1 trim1 0 pwl(0 0 6u 0 6.001u {vdd})
VTRIM0 trim0 0 pwl(0 0 6u 0 6.001u {vdd})

XDUT rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd 0 irinc
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load
XMETERS detp detn detr detector_meters

.control
* running state before EN falls, in test mode
op
let supply = v(vdd)
let on_current_ma = -i(vdd)*1e3
let test_power_mw = on_current_ma*supply
echo "on_current_ma = $&on_current_ma"
echo "test_power_mw = $&test_power_mw"

* EN falls at 0.5 us; the tone window forces the small steps
* RFIN falls through the 0.5 Mohm pull-down from the board's 1 nF block, so the run lasts 4 ms.
tran 1n 4m 0 0.2u
meas tran settle_current avg i(vdd) from=5u to=6u
meas tran tone_current avg i(vdd) from=7.05u to=7.2u
meas tran antenna_current avg i(vdd) from=8.05u to=8.2u
meas tran early_current avg i(vdd) from=2.9m to=3m
meas tran late_current avg i(vdd) from=3.9m to=4m
let off_current_ua = -late_current*1e6
let off_before_code_ua = -settle_current*1e6
let off_tone_ua = -tone_current*1e6
let off_early_ua = -early_current*1e6
let off_antenna_ua = -antenna_current*1e6
echo "off current 5 to 6 us $&off_before_code_ua uA, 7.05 to 7.2 us with the test tone $&off_tone_ua uA, 2.9 to 3 ms $&off_early_ua uA"
echo "off_antenna_0dbm_ua = $&off_antenna_ua"

* refuse an off current that is still moving over the last millisecond
if abs(off_early_ua - off_current_ua) > 0.05*off_current_ua
  echo "error: the off current moved from $&off_early_ua to $&off_current_ua uA over the last ms, so it has not settled"
  quit
end
echo "off_current_ua = $&off_current_ua"

* pin levels in the off state
meas tran rfin_off avg v(rfin) from=3.9m to=4m
meas tran outp_off avg v(outp) from=3.9m to=4m
meas tran outn_off avg v(outn) from=3.9m to=4m
meas tran detp_off max v(detp) from=5u to=4m
meas tran detn_off max v(detn) from=5u to=4m
meas tran detr_off max v(detr) from=5u to=4m
echo "rfin_off_v = $&rfin_off"
echo "outp_off_v = $&outp_off"
echo "outn_off_v = $&outn_off"
let detector_off = max(max(detp_off, detn_off), detr_off)*1e3
echo "detector_off_max_mv = $&detector_off"

* test tone reaching RFIN while off
meas tran rfin_high max v(rfin) from=7.05u to=7.2u
meas tran rfin_low min v(rfin) from=7.05u to=7.2u
let rfin_tone_mv = (rfin_high - rfin_low)/2*1e3
echo "rfin_test_tone_mv = $&rfin_tone_mv"

* input match with EN low, printed for a shared antenna
alter ven dc = 0
op
ac lin 27 0.2e9 1.5e9
let s11 = db(mag(2*v(drive) - 1))
let s11_off_min = vecmin(s11)
let s11_off_max = vecmax(s11)
echo "s11_off_min_db = $&s11_off_min"
echo "s11_off_max_db = $&s11_off_max"
.endc
.end
