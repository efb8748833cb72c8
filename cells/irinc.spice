* Irinc balun LNA top

.subckt irinc rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd vss
* bias
XBIAS vbp en vdd vss bias

* noise-cancelling core
XCORE rfin outp outn trim3 trim2 trim1 trim0 en vbp vdd vss nc_core

* production test path
XATTEN testin rfin tap test_en en test_on vdd vss test_atten
XDET outp outn tap detp detn detr test_on vbp vdd vss detectors

* wire load estimates between blocks
CWIRE_RFIN rfin vss 15f
CWIRE_OUTP outp vss 10f
CWIRE_OUTN outn vss 10f
CWIRE_TAP tap vss 5f
CWIRE_VBP vbp vss 20f
CWIRE_EN en vss 20f
CWIRE_TEST_ON test_on vss 10f
.ends
