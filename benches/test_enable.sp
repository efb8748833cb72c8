Irinc detector baselines after EN and TEST_EN rise

.include benches/fixtures.spice
.include cells/irinc.spice
.include benches/operating_point.spice

VDD vdd 0 {vdd}
BTEMP tcorner 0 V=temper

* EN and TEST_EN through the tester's 1 kohm, rising together at 0.2 us with 1 ns edges
VEN en_drive 0 dc 0 pwl(0 0 0.2u 0 0.201u {vdd})
REN en_drive en 1k
VTEST_EN test_en_drive 0 dc 0 pwl(0 0 0.2u 0 0.201u {vdd})
RTEST_EN test_en_drive test_en 1k

* RFIN terminated on the board, test tone off until the rise run
RSRC drive 0 50
XBOARD drive rfin rf_board
VTONE tone 0 dc 0 sin(0 0 1e9 0)
RTONE tone testin 50

* trim pins strapped to the supply at code 8, the tester's start
ETRIM3 trim3 0 vdd 0 1
ETRIM2 trim2 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM0 trim0 0 vdd 0 0

XDUT rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd 0 irinc
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load
XMETERS detp detn detr detector_meters

.control
* baselines from the off state, EN and TEST_EN rising at 0.2 us
save detp detn detr vdd
tran 2n 30u 0 5n
meas tran final_p avg v(detp) from=29u to=30u
meas tran final_n avg v(detn) from=29u to=30u
meas tran final_r avg v(detr) from=29u to=30u
meas tran before_p avg v(detp) from=24u to=25u
meas tran before_n avg v(detn) from=24u to=25u
meas tran before_r avg v(detr) from=24u to=25u
set base_p = "$&final_p"
set base_n = "$&final_n"
set base_r = "$&final_r"
set before_p = "$&before_p"
set before_n = "$&before_n"
set before_r = "$&before_r"

* each detector's rise for the tester's tone, read as the tester reads it
op
let supply = v(vdd)
set supply_level = "$&supply"
alter @ven[pwl] = [ 0 $supply_level 1 $supply_level ]
alter @vtest_en[pwl] = [ 0 $supply_level 1 $supply_level ]
alter @vtone[sin] = [ 0 0.632 1e9 0 0 0 ]
tran 20p 60n 0 20p
meas tran on_p avg v(detp) from=50n to=60n
meas tran on_n avg v(detn) from=50n to=60n
meas tran on_r avg v(detr) from=50n to=60n
let rise_p = on_p - $base_p
let rise_n = on_n - $base_n
let rise_r = on_r - $base_r
echo "rises $&rise_p $&rise_n $&rise_r V"
if min(min(rise_p, rise_n), rise_r) < 1e-3
  echo "error: a detector rose by less than 1 mV with the tone on"
  quit
end
set rise_p = "$&rise_p"
set rise_n = "$&rise_n"
set rise_r = "$&rise_r"

* refuse a run whose baselines still creep at its end
let creep_p = abs($before_p - $base_p)/$rise_p
let creep_n = abs($before_n - $base_n)/$rise_n
let creep_r = abs($before_r - $base_r)/$rise_r
let creep_worst = 100*max(max(creep_p, creep_n), creep_r)
echo "baseline_creep_pct = $&creep_worst"
if creep_worst > 0.02
  echo "error: a baseline moved $&creep_worst% of its rise over the last 5 us, so the run is too short"
  quit
end

* settling: the last time any baseline is more than 0.1% of its rise from its final level
setplot tran1
let away_p = abs(v(detp) - $base_p) gt 0.001*$rise_p
let away_n = abs(v(detn) - $base_n) gt 0.001*$rise_n
let away_r = abs(v(detr) - $base_r) gt 0.001*$rise_r
let away = (away_p + away_n + away_r) gt 0
if away[0] = 0
  echo "error: the baselines sat at their final levels before EN and TEST_EN rose, so the part never turned off"
  quit
end
let baseline_settling_us = (vecmax(away*time) - 0.2e-6)*1e6
echo "baseline_settling_us = $&baseline_settling_us"
.endc
.end
