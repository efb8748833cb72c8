Irinc output levels, output impedances and supply rejection

.include benches/fixtures.spice
.include cells/irinc.spice
.include benches/operating_point.spice

VDD vdd 0 dc {vdd} ac 0
EEN en 0 vdd 0 1
BTEMP tcorner 0 V=temper

* antenna source, 50 ohm, idle
VSRC src 0 dc 0 ac 0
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

* test currents into the outputs, idle elsewhere
ILOADP 0 outp dc 0 ac 0
ILOADN 0 outn dc 0 ac 0

.control
* output levels at codes 0, 8 and 15
foreach code 0 8 15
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
  op
  let outp_level = v(outp)
  let outn_level = v(outn)
  let offset_mv = (v(outp) - v(outn))*1e3
  set name = "code$code"
  echo "outp_{$name}_v = $&outp_level"
  echo "outn_{$name}_v = $&outn_level"
  echo "offset_{$name}_mv = $&offset_mv"
end

* output impedances at code 8, 1 A into each output in turn, mixer loads left out
alter etrim3 gain = 1
alter etrim2 gain = 0
alter etrim1 gain = 0
alter etrim0 gain = 0
alter iloadp acmag = 1
ac lin 3 0.2e9 1.5e9
let zoutp = mag(v(outp))
let zoutp_low = zoutp[0]
let zoutp_high = zoutp[2]
echo "zout_p_0g2_ohm = $&zoutp_low"
echo "zout_p_1g5_ohm = $&zoutp_high"
alter iloadp acmag = 0
alter iloadn acmag = 1
ac lin 3 0.2e9 1.5e9
let zoutn = mag(v(outn))
let zoutn_low = zoutn[0]
let zoutn_high = zoutn[2]
alter iloadn acmag = 0
echo "zout_n_0g2_ohm = $&zoutn_low"
echo "zout_n_1g5_ohm = $&zoutn_high"

* supply rejection, 1 V on VDD to the differential output, 1 MHz to 1 GHz
alter vdd acmag = 1
ac dec 10 1e6 1e9
let supply_gain = db(mag(v(outp) - v(outn)))
let supply_gain_max = vecmax(supply_gain)
let supply_gain_1m = supply_gain[0]
let supply_gain_1g = supply_gain[30]
echo "supply_to_output_1m_db = $&supply_gain_1m"
echo "supply_to_output_1g_db = $&supply_gain_1g"
echo "supply_to_output_max_db = $&supply_gain_max"
wrdata supply_rejection.dat supply_gain
.endc
.end
