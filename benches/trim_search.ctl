*ng_script
* Trim search of the macro benches
* The first line must stay, because ngspice sources any other file as a new circuit.

.control
* read the corner
op
let corner_temp = v(tcorner)
let corner_vdd = v(vdd)
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"

* trim at 27 C and 1.2 V with the corner's process, as the tester does
* Set temp rather than the option, because ngspice ignores option temp inside a sourced script.
set temp = 27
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
  let signed_imbalance = db(v(outp)) - db(v(outn))
  let imbalance = abs(signed_imbalance)
  echo "code $code: imbalance $&signed_imbalance dB at 1 GHz, OUTP over OUTN"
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
set temp = $corner_temp
alter vdd dc = $corner_vdd
echo "trim_code = $best_code"
.endc
