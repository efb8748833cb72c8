Irinc gain after EN rises with the supply steady

.include benches/fixtures.spice
.include cells/irinc.spice

VDD vdd 0 {vdd}
BTEMP tcorner 0 V=temper

* EN through the driver's 1 kohm, rising at 0.2 us with a 1 ns edge
VEN en_drive 0 dc 0 pwl(0 0 0.2u 0 0.201u {vdd})
REN en_drive en 1k

* antenna source, 50 ohm, 1 GHz tone at -50 dBm available throughout
VSRC src 0 dc 0 ac 1 sin(0 2m 1e9 0)
RSRC src drive 50
XBOARD drive rfin rf_board

* test port idle, normal mode
RTEST testin 0 50
VTEST_EN test_en 0 0

* trim pins strapped to the supply at code 8
ETRIM3 trim3 0 vdd 0 1
ETRIM2 trim2 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM0 trim0 0 vdd 0 0

XDUT rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd 0 irinc
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load
XMETERS detp detn detr detector_meters

.control
* settled gain from the small-signal analysis with EN high
* A failed analysis leaves the gain at -1000 dB, which the checks below refuse.
op
let supply = v(vdd)
set supply_level = "$&supply"
alter ven dc = $supply_level
op
ac lin 1 1e9 1e9
let ac_gain = -1000
let ac_gain = db(mag(v(outp) - v(outn))/mag(v(rfin)))
set settled_gain = "$&ac_gain"
echo "settled_gain_db = $&ac_gain"

* start from the settled off state, then EN rises
alter ven dc = 0
save outp outn rfin
tran 25p 2.4u 0 25p
linearize outp outn rfin

* gain from the pin in 20 ns windows, the tone's I and Q over whole periods
* Each window's straight-line fit is taken out first, because the outputs' DC moves by
* hundreds of mV while the bias settles and a ramp leaks into I and Q.
let omega = 2*pi*1e9
let output = v(outp) - v(outn)
let input = v(rfin)
let phase_cos = cos(omega*time)
let phase_sin = sin(omega*time)
let windows = 110
let window_gain = vector(110)
let window_end = vector(110)
let k = 0
while k < windows
  let start = 0.2e-6 + k*20e-9
  let mask = (time ge start) * (time lt start + 20e-9)
  let count = mean(mask)
  let centred = (time - mean(time*mask)/count)*mask
  let spread = mean(centred*centred)
  let output_ac = (output - mean(output*mask)/count)*mask - centred*mean(output*centred)/spread
  let input_ac = (input - mean(input*mask)/count)*mask - centred*mean(input*centred)/spread
  let out_amplitude = 2*sqrt((mean(output_ac*phase_cos)/count)^2 + (mean(output_ac*phase_sin)/count)^2)
  let in_amplitude = 2*sqrt((mean(input_ac*phase_cos)/count)^2 + (mean(input_ac*phase_sin)/count)^2)
  set index = "$&k"
  let window_gain[$index] = 20*log10(max(out_amplitude, 1e-12)/max(in_amplitude, 1e-12))
  let window_end[$index] = start + 20e-9
  let k = k + 1
end
let gain_0u5 = window_gain[24]
let gain_1u = window_gain[49]
let gain_2u = window_gain[99]
let gain_end = window_gain[109]
echo "gain after 0.5, 1, 2 and 2.2 us: $&gain_0u5, $&gain_1u, $&gain_2u, $&gain_end dB"

* refuse a run whose last window has not reached the settled gain
let end_error = gain_end - $settled_gain
echo "end_error_db = $&end_error"
if abs(end_error) > 0.15
  echo "error: the last window is $&end_error dB from the settled gain, so the run is too short"
  quit
end

* wake-up: the end of the last window more than 0.5 dB from the settled gain
let out_of_band = abs(window_gain - $settled_gain) gt 0.5
if out_of_band[0] = 0
  echo "error: the gain was already settled in the window of EN's edge, so the part never turned off"
  quit
end
let last_out = 0.2e-6
let k = 0
while k < windows
  set index = "$&k"
  if out_of_band[$index] > 0
    let last_out = window_end[$index]
  end
  let k = k + 1
end
let wake_time_us = (last_out - 0.2e-6)*1e6
echo "wake_time_us = $&wake_time_us"
.endc
.end
