Irinc two-tone intercept at 1 GHz

.include benches/fixtures.spice
.include cells/irinc.spice

VDD vdd 0 {vdd}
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

XDUT rfin outp outn testin test_en trim3 trim2 trim1 trim0 detp detn detr vdd 0 irinc
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load
XMETERS detp detn detr detector_meters

.control
* read the corner
op
let corner_temp = v(tcorner)
let corner_vdd = v(vdd)
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"

* trim at 27 C and 1.2 V with the corner's process, as the tester does
option temp=27
alter vdd dc = 1.2
set best_code = 8
set best_imbalance = 100
set code8_imbalance = 100
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*bit3
  let bit1 = floor($code/2) - 4*bit3 - 2*bit2
  let bit0 = $code - 8*bit3 - 4*bit2 - 2*bit1
  set bit3 = "$&bit3"
  set bit2 = "$&bit2"
  set bit1 = "$&bit1"
  set bit0 = "$&bit0"
  alter etrim3 gain = $bit3
  alter etrim2 gain = $bit2
  alter etrim1 gain = $bit1
  alter etrim0 gain = $bit0
  ac lin 1 1e9 1e9
  let imbalance = abs(db(v(outp)) - db(v(outn)))
  echo "code $code: imbalance $&imbalance dB at 1 GHz"
  if imbalance < $best_imbalance
    set best_imbalance = "$&imbalance"
    set best_code = $code
  end
  if $code = 8
    set code8_imbalance = "$&imbalance"
  end
end

* hold that code at the corner's temperature and supply
let bit3 = floor($best_code/8)
let bit2 = floor($best_code/4) - 2*bit3
let bit1 = floor($best_code/2) - 4*bit3 - 2*bit2
let bit0 = $best_code - 8*bit3 - 4*bit2 - 2*bit1
set bit3 = "$&bit3"
set bit2 = "$&bit2"
set bit1 = "$&bit1"
set bit0 = "$&bit0"
alter etrim3 gain = $bit3
alter etrim2 gain = $bit2
alter etrim1 gain = $bit1
alter etrim0 gain = $bit0
option temp=$corner_temp
alter vdd dc = $corner_vdd
echo "trim_code = $best_code"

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
