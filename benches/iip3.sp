Irinc two-tone intercept at 1 GHz

.include benches/fixtures.spice
.include cells/irinc.spice
.include benches/operating_point.spice

VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
BTEMP tcorner 0 V=temper

* antenna source, 50 ohm, two tones 80 MHz apart around 1 GHz
VSRC src mid dc 0 ac 1 sin(0 0 0.96e9)
VSRC2 mid 0 dc 0 sin(0 0 1.04e9)
RSRC src drive 50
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

* two tones of -25 dBm available each
let amplitude = sqrt(8*50*1e-3*10^(-25/10))
set amplitude = "$&amplitude"
alter @vsrc[sin] = [ 0 $amplitude 0.96e9 ]
alter @vsrc2[sin] = [ 0 $amplitude 1.04e9 ]
tran 10p 30n 0 10p
linearize v(outp) v(outn)
let window = time ge 5e-9
let output = v(outp) - v(outn)

* tones and products over two whole periods of the 80 MHz spacing
let omega = 2*pi*0.96e9
let low_tone = 2*sqrt((mean(output*cos(omega*time)*window)/mean(window))^2 + (mean(output*sin(omega*time)*window)/mean(window))^2)
let omega = 2*pi*1.04e9
let high_tone = 2*sqrt((mean(output*cos(omega*time)*window)/mean(window))^2 + (mean(output*sin(omega*time)*window)/mean(window))^2)
let omega = 2*pi*0.88e9
let low_product = 2*sqrt((mean(output*cos(omega*time)*window)/mean(window))^2 + (mean(output*sin(omega*time)*window)/mean(window))^2)
let omega = 2*pi*1.12e9
let high_product = 2*sqrt((mean(output*cos(omega*time)*window)/mean(window))^2 + (mean(output*sin(omega*time)*window)/mean(window))^2)
let iip3_low = -25 + (db(low_tone) - db(low_product))/2
let iip3_high = -25 + (db(high_tone) - db(high_product))/2
let iip3 = iip3_low
if iip3_high < iip3_low
  let iip3 = iip3_high
end
echo "iip3_low_dbm = $&iip3_low"
echo "iip3_high_dbm = $&iip3_high"
echo "iip3_dbm = $&iip3"
.endc
.end
