Irinc core branch currents at code 15

.include benches/fixtures.spice
.include cells/bias.spice

VDD vdd 0 {vdd}
EEN en 0 vdd 0 1

* antenna source, 50 ohm
VSRC src 0 dc 0
RSRC src drive 50
XBOARD drive rfin rf_board

* code 15, the highest CS and DAC current
VTRIM3 trim3 0 {vdd}
VTRIM2 trim2 0 {vdd}
VTRIM1 trim1 0 {vdd}
VTRIM0 trim0 0 {vdd}

XBIAS vbp en vdd 0 bias
XCORE rfin outp outn trim3 trim2 trim1 trim0 en vbp vdd 0 nc_core
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load

.nodeset v(xbias.vpc)={vdd-0.53} v(xbias.vgn)=0.5 v(xbias.vcas)=0.65 v(vbp)={vdd-0.62}
.nodeset v(xcore.vbpcs)={vdd-0.62} v(xcore.idac)=0.52
.nodeset v(outp)={vdd-0.28} v(outn)={vdd-0.35}

.control
* drain currents in mA, read from the schematic's devices, so run with --schematic
op
let supply_ma = -1e3*i(vdd)
echo "supply_ma = $&supply_ma"
let cg_ma = 1e3*@n.xcore.xcg.xmcg.nsg13_lv_nmos[ids]
let sink_ma = 1e3*@n.xcore.xcg.xmsk.nsg13_lv_nmos[ids]
let cs_ma = 1e3*@n.xcore.xcs.xmcs.nsg13_lv_nmos[ids]
let replica_ma = 1e3*@n.xcore.xcs.xmcsr.nsg13_lv_nmos[ids]
let cs_load_unit_ma = cs_ma/3
echo "cg_ma = $&cg_ma"
echo "sink_ma = $&sink_ma"
echo "cs_ma = $&cs_ma"
echo "cs_load_unit_ma = $&cs_load_unit_ma"
echo "idac_ma = $&replica_ma"

* CS loop: MN1, the four MN2 copies into R_LOOP, and the mirror
let loop_mn1_ma = 1e3*@n.xcore.xcs.xmn1.nsg13_lv_nmos[ids]
let loop_mn2_ma = 1e3*@n.xcore.xcs.xmn2a.nsg13_lv_nmos[ids]
let loop_rloop_ma = 4*loop_mn2_ma
let loop_ground_ma = loop_mn1_ma + loop_rloop_ma
echo "loop_mn1_ma = $&loop_mn1_ma"
echo "loop_mn2_each_ma = $&loop_mn2_ma"
echo "loop_rloop_ma = $&loop_rloop_ma"
echo "loop_ground_ma = $&loop_ground_ma"
let vcas_bias_ma = 1e3*@n.xcore.xcs.xmu1.nsg13_lv_pmos[ids]
echo "vcas_bias_ma = $&vcas_bias_ma"

* bias cell and CG replica
let cg_replica_ma = 1e3*@n.xcore.xcg.xmcgr.nsg13_lv_nmos[ids]
echo "cg_replica_ma = $&cg_replica_ma"
.endc
.end
