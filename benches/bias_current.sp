Bias cell unit current into one copy of the vbp unit

.include cells/bias.spice

VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
BTEMP tcorner 0 V=temper

XBIAS vbp en vdd 0 bias

* one consumer unit, its drain held where the consumers' drains sit
XMCOPY copy vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
VCOPY vdd copy 0.6

* wiring and gates of the macro's vbp net
CVBP vbp 0 0.3p

* Design values in uA, the schematic's own figure of this bench at each corner, from
* signoff sim signoff/bias.toml bias_current --schematic at tt, ss_hot, ss_cold and ff_cold.
* Each corner is told apart by its temperature and supply.
.param design_tt=24.9718 design_ss_hot=26.8743 design_ss_cold=16.7386 design_ff_cold=24.0804
BDESIGN design 0 V=(temper > 50) ? design_ss_hot : ((temper < 0) ? ((v(vdd) > 1.2) ? design_ff_cold : design_ss_cold) : design_tt)

* intended state of the loop
.nodeset v(xbias.vpc)={vdd-0.53} v(xbias.vgn)=0.5 v(xbias.vcas)=0.65 v(vbp)={vdd-0.62}

.control
op
let iu_op = -i(vcopy)*1e6
let vgn = v(xbias.vgn)
let vcas = v(xbias.vcas)
let st = v(xbias.st)
set iu_op = "$&iu_op"
echo "operating point: copy $iu_op uA, vgn $&vgn V, vcas $&vcas V, st $&st V"

* hold the operating point for 2 us, so that a state that only looks converged drifts away
tran 10n 2u
meas tran copy_avg avg i(vcopy) from=1.5u to=2u
let iu = -copy_avg*1e6
let drift = 100*abs(iu/$iu_op - 1)
echo "copy after 2 us: $&iu uA, $&drift % from the operating point"

* refuse the zero-current state and a start-up that stays on
let st_end = v(xbias.st)[length(v(xbias.st)) - 1]
if iu < 5
  echo "error: the copy carries $&iu uA, the loop is in its zero-current state"
  quit
end
if drift > 0.5
  echo "error: the copy current moved $&drift % in 2 us, the operating point did not hold"
  quit
end
if st_end > 0.3
  echo "error: the start-up node sits at $&st_end V, so the start-up still injects current"
  quit
end

let iu_design = v(design)[0]
let iu_error = 100*abs(iu/iu_design - 1)
echo "iu_ua = $&iu"
echo "iu_error_pct = $&iu_error"
.endc
.end
