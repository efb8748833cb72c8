Irinc detector readings after a code step and after the tone's fall

.include benches/fixtures.spice
.include cells/irinc.spice
.include benches/operating_point.spice

VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
BTEMP tcorner 0 V=temper

* RFIN terminated on the board
RSRC drive 0 50
XBOARD drive rfin rf_board

* test mode, 0 dBm available at 1 GHz into TESTIN until 1.6 us
VTEST_EN test_en 0 {vdd}
BTONE tone 0 V=(time < 1.6u) ? 0.632*sin(2*pi*1e9*time) : 0
RTEST tone testin 50

* trim pins step from code 0 to code 15 at 0.1 us, 1 ns edges
VTRIM3 trim3 0 pwl(0 0 0.1u 0 0.101u {vdd})
VTRIM2 trim2 0 pwl(0 0 0.1u 0 0.101u {vdd})
VTRIM1 trim1 0 pwl(0 0 0.1u 0 0.101u {vdd})
VTRIM0 trim0 0 pwl(0 0 0.1u 0 0.101u {vdd})

XDUT rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd 0 irinc
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load
XMETERS detp detn detr detector_meters

.control
* tester's waits
let code_wait = 1e-6
let fall_wait = 100e-9

save detp detn detr
tran 25p 1.85u 0 25p
linearize detp detn detr

* baselines at code 15 once the tone has fallen
meas tran base_p avg v(detp) from=1.8u to=1.85u
meas tran base_n avg v(detn) from=1.8u to=1.85u
meas tran base_r avg v(detr) from=1.8u to=1.85u

* imbalance from 10 ns averages, the start of a tester read, from the code step to the tone's fall
let windows = 149
let reading = vector(149)
let reading_end = vector(149)
let k = 0
while k < windows
  let start = 0.1e-6 + k*10e-9
  let mask = (time ge start) * (time lt start + 10e-9)
  let rise_p = mean(v(detp)*mask)/mean(mask) - base_p
  let rise_n = mean(v(detn)*mask)/mean(mask) - base_n
  set index = "$&k"
  let reading[$index] = 10*log10(max(rise_p, 1e-9)/max(rise_n, 1e-9))
  let reading_end[$index] = start + 10e-9
  let k = k + 1
end

* code step: the last read more than 0.05 dB from the settled one
let settled = reading[148]
let last_out = 0.1e-6
let k = 0
while k < windows
  set index = "$&k"
  if abs(reading[$index] - settled) > 0.05
    let last_out = reading_end[$index]
  end
  let k = k + 1
end
if abs(reading[0] - settled) < 0.05
  echo "error: the code step from 0 to 15 moved the imbalance by less than 0.05 dB"
  quit
end
let code_settling_ns = (last_out - 0.1e-6)*1e9
let wait_index = floor(code_wait/10e-9 + 0.5) - 1
set wait_index = "$&wait_index"
let at_wait = reading[$wait_index]
let read_error = at_wait - settled
echo "code 0 to 15: settled imbalance $&settled dB, read at the tester's wait $&at_wait dB"
echo "code_read_error_db = $&read_error"
echo "code_step_settling_ns = $&code_settling_ns"

* tone's fall: the last time any detector is more than 1% of its rise from its baseline
meas tran rise_p_on avg v(detp) from=1.59u to=1.6u
meas tran rise_n_on avg v(detn) from=1.59u to=1.6u
meas tran rise_r_on avg v(detr) from=1.59u to=1.6u
let smallest_rise = min(min(rise_p_on - base_p, rise_n_on - base_n), rise_r_on - base_r)
if smallest_rise < 1e-3
  echo "error: a detector rose by less than 1 mV with the tone on"
  quit
end
let after = time ge 1.6e-6
let away_p = abs(v(detp) - base_p) gt 0.01*(rise_p_on - base_p)
let away_n = abs(v(detn) - base_n) gt 0.01*(rise_n_on - base_n)
let away_r = abs(v(detr) - base_r) gt 0.01*(rise_r_on - base_r)
let away = after*((away_p + away_n + away_r) gt 0)
let fall_ns = (vecmax(away*time) - 1.6e-6)*1e9
echo "tone_fall_settling_ns = $&fall_ns"

* residual at the start of the tester's baseline read, 10 ns average after its wait
let read_window = (time ge 1.6e-6 + fall_wait) * (time lt 1.61e-6 + fall_wait)
let residual_p = abs(mean(v(detp)*read_window)/mean(read_window) - base_p)/(rise_p_on - base_p)
let residual_n = abs(mean(v(detn)*read_window)/mean(read_window) - base_n)/(rise_n_on - base_n)
let residual_r = abs(mean(v(detr)*read_window)/mean(read_window) - base_r)/(rise_r_on - base_r)
let fall_residual_pct = 100*max(max(residual_p, residual_n), residual_r)
echo "fall_residual_pct = $&fall_residual_pct"
.endc
.end
