Design notes
============

Each entry is a failure met while designing Irinc, with its cause and its fix. Figures name
the run that gave them and come from the schematic unless said otherwise.

Noise source temperature in ngspice
-----------------------------------

A 1 kohm resistor given ``temp=16.85`` in a circuit at 85 C made noise of 4kTR with T = 317 K,
not 290 K, in ngspice 45 (one-resistor ``.noise`` run at ss_hot). With ``dtemp=-68.15`` it gave
290 K, but that offset would have to follow every corner's temperature. The noise bench
therefore makes the 50 ohm source resistor noiseless (``noisy=0``) and adds its 290 K noise in
the figure: NF = 1 + (input-referred noise)^2 / (4 k 290 K 50 ohm). This is the definition of
the specification's noise figure at every corner.

Poly resistor noise
-------------------

Before trusting any noise figure, an rppd resistor (w = 1 um, l = 4 um, 1.098 kohm at tt) was
run alone in ``.noise``: its output noise gave T = 300.15 K at 27 C, so the kit's r3_cmc
resistors make thermal noise in ngspice.
