* Operating point of the macro benches

* bias loops, outputs and CS cascode near their intended state
* Without these the operating point was found only by source stepping, so a wrong state could pass unseen.
* Nodes that hang from the supply are given from {vdd}, as in the start-up bench.
.nodeset v(xdut.xbias.vpc)={vdd-0.53} v(xdut.xbias.vgn)=0.5 v(xdut.xbias.vcas)=0.65 v(xdut.vbp)={vdd-0.62}
.nodeset v(xdut.xcore.vbpcs)={vdd-0.62} v(xdut.xcore.xcs.vgn)=0.55 v(xdut.xcore.xcs.vcas)={vdd-0.41}
.nodeset v(xdut.xcore.idac)=0.52 v(xdut.xcore.xcs.gcs)=0.52 v(xdut.xcore.xcs.cas)=0.27
.nodeset v(outp)={vdd-0.28} v(outn)={vdd-0.35}
