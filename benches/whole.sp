Irinc whole macro from a supply ramp

.include benches/fixtures.spice
.include cells/irinc.spice
.include benches/operating_point.spice

VDD vdd 0 dc {vdd} pwl(0 0 1n {vdd})
EEN en 0 vdd 0 1
BTEMP tcorner 0 V=temper

* antenna source, 50 ohm, 1 GHz tone at -30 dBm available from 2.2 us
* The CS gate settles through R_G and C_C after the ramp, so the tone waits 2 us for the supply current to settle.
VSRC src 0 dc 0 ac 1 sin(0 20m 1e9 2.2u)
RSRC src drive 50
XBOARD drive rfin rf_board

* step clock for the last 30 ns
* A 1 ns largest step lost 0.6 dB of the tone at ff_cold, and 20 ps over the whole run took minutes.
VTICK tick 0 pulse(0 1 2.27u 10p 10p 15p 50p)
RTICK tick 0 1k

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

* ramp the supply from zero, then the tone
alter @vdd[pwl] = [ 0 0 200n $corner_vdd ]
tran 10p 2.3u 0 1n
meas tran supply_end find v(vdd) at=2.29u
meas tran current_early find i(vdd) at=1.7u
meas tran current_late find i(vdd) at=2.19u
echo "supply_end_v = $&supply_end"
let settled_ratio = current_early/current_late
echo "supply current at 1.7 us over 2.19 us = $&settled_ratio"
linearize v(outp) v(outn) v(rfin)
let omega = 2*pi*1e9
let window = time ge 2.29e-6
let output = v(outp) - v(outn)
let output_amplitude = 2*sqrt((mean(output*cos(omega*time)*window)/mean(window))^2 + (mean(output*sin(omega*time)*window)/mean(window))^2)
let input_amplitude = 2*sqrt((mean(v(rfin)*cos(omega*time)*window)/mean(window))^2 + (mean(v(rfin)*sin(omega*time)*window)/mean(window))^2)
let gain = db(output_amplitude/input_amplitude)
echo "gain_db = $&gain"
.endc
.end
