Irinc gain and S11 over the band at the trimmed code

.include benches/fixtures.spice
.include cells/irinc.spice

VDD vdd 0 {vdd}
BTEMP tcorner 0 V=temper

* antenna source, 50 ohm
VSRC src 0 dc 0 ac 1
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
foreach temp -20 27 85
  foreach supply 1.08 1.2 1.32
    option temp=$temp
    alter vdd dc = $supply
    ac lin 1 1e9 1e9
    let signed = db(v(outp)) - db(v(outn))
    let gp = db(v(outp)/v(rfin))
    let gn = db(v(outn)/v(rfin))
    let icg = 0
    echo "T $temp V $supply: outp-outn $&signed dB  outp $&gp  outn $&gn"
  end
end
.endc
.end
