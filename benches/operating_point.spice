* Operating point of the macro benches

* bias loops, the core's own bias nets and the outputs near their intended state
* Without these the operating point was found only by source stepping, so a wrong state could pass unseen.
* Nodes that hang from the supply are given from {vdd}, as in the start-up bench.
* Each net is named twice: as the schematic names it, and as the assembled macro's flat
* extraction names it (the block's instance and its net joined by an underscore). A name
* that the netlist lacks is passed over with a warning.
.nodeset v(xdut.xbias.vpc)={vdd-0.53} v(xdut.xbias.vgn)=0.5 v(xdut.xbias.vcas)=0.65 v(xdut.vbp)={vdd-0.62}
.nodeset v(xdut.xbias_vpc)={vdd-0.53} v(xdut.xbias_vgn)=0.5 v(xdut.xbias_vcas)=0.65
.nodeset v(xdut.xcore.vbpcs)={vdd-0.62} v(xdut.xcore.idac)=0.52
.nodeset v(xdut.xcore_vbpcs)={vdd-0.62} v(xdut.xcore_idac)=0.52
.nodeset v(outp)={vdd-0.28} v(outn)={vdd-0.35}
