* Irinc balun LNA top

.subckt irinc rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd vss
* bias
XBIAS vbp en vdd vss bias

* noise-cancelling core
XCORE rfin outp outn trim3 trim2 trim1 trim0 en vbp vdd vss nc_core

* production test path
XATTEN testin rfin tap test_en en test_on vdd vss test_atten
XDET outp outn tap detp detn detr test_on vbp vdd vss detectors

* antenna diodes on the inputs that reach only gates, each beside its pin
* The chip's routing will hang long wires on these pins. Each diode is the drain of an NMOS
* held off, because Magic's extraction joins the kit's dantenna cathode to the substrate
* inside a hierarchy.
XMDTRIM3 trim3 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDTRIM2 trim2 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDTRIM1 trim1 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDTRIM0 trim0 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDEN en vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDTEST_EN test_en vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
