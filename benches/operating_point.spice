* Operating point of the macro benches

* bias loops, the core's own bias nets and the outputs near their intended state
* Without these the operating point was found only by source stepping, so a wrong state could pass unseen.
* Nodes that hang from the supply are given from {vdd}, as in the start-up bench.
.nodeset v(xdut.xbias.vpc)={vdd-0.53} v(xdut.xbias.vgn)=0.5 v(xdut.xbias.vcas)=0.65 v(xdut.vbp)={vdd-0.62}
* Only nets named at the core's own level are set, because the extracted core is flat and
* names the stages' inner nets differently from the schematic.
.nodeset v(xdut.xcore.vbpcs)={vdd-0.62} v(xdut.xcore.idac)=0.52
.nodeset v(outp)={vdd-0.28} v(outn)={vdd-0.35}
