Irinc input 1 dB compression at 1 GHz

.include benches/fixtures.spice
.include cells/irinc.spice
.include benches/operating_point.spice

VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
BTEMP tcorner 0 V=temper

* antenna source, 50 ohm, 1 GHz tone set below
VSRC src 0 dc 0 ac 1 sin(0 0 1e9)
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

* step the tone's available power, first level as the small-signal reference
set reference_gain = 0
set previous_level = 0
set previous_compression = 0
set found = 0
set ip1db = -2
foreach level -35 -26 -23 -20 -17 -14 -11 -8 -5 -2
  let amplitude = sqrt(8*50*1e-3*10^($level/10))
  set amplitude = "$&amplitude"
  alter @vsrc[sin] = [ 0 $amplitude 1e9 ]
  tran 10p 8n 0 10p
  linearize v(outp) v(outn)
  let omega = 2*pi*1e9
  let window = time ge 4e-9
  let output = v(outp) - v(outn)
  let real_part = mean(output*cos(omega*time)*window)/mean(window)
  let imag_part = mean(output*sin(omega*time)*window)/mean(window)
  let gain = db(2*sqrt(real_part^2 + imag_part^2)/$amplitude)
  if $level = -35
    set reference_gain = "$&gain"
  end
  let compression = $reference_gain - gain
  echo "tone $level dBm: gain from source $&gain dB, compression $&compression dB"
  if $found = 0
    if compression ge 1
      let crossing = $previous_level + ($level - $previous_level)*(1 - $previous_compression)/(compression - $previous_compression)
      set ip1db = "$&crossing"
      set found = 1
    end
  end
  set previous_level = $level
  set previous_compression = "$&compression"
end

* a part that never compresses by 1 dB in the sweep is given its last level as a bound
if $found = 0
  echo "no 1 dB compression up to -2 dBm; the last level is printed as a lower bound"
end
echo "ip1db_dbm = $ip1db"
.endc
.end
