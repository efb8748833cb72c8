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

Cost of one transient of the whole macro
----------------------------------------

Before the trim bench was written, one 60 ns test-mode transient of the first-cut macro
(108 MOS devices, 20 ps largest step, tone at TESTIN, detectors enabled) was timed at tt: 6.5 s
of CPU and 45 MB. A trim sample needs eight or nine such ngspice runs (baselines, rises at
code 8, four binary-search reads, the residual and the baselines again) plus the AC analyses
of the outputs, about 35 s of CPU. Each sample therefore runs as its own ngspice processes, in
parallel. With 20 samples at tt and 20 at each of ss_hot, ss_cold and ff_cold, ``signoff run
signoff/irinc.toml`` took 10 min 8 s of wall time and 75 min of CPU on 8 cores (final
schematic).

Imbalance drift of the first-cut core over temperature
------------------------------------------------------

The first-cut core (n = 5, CS stage and trim DAC fed from the global constant-gm bias) missed
the 0.5 dB imbalance limit once the code chosen at 27 C and 1.2 V was held at -20 and 85 C:
the trim bench gave 0.91 to 1.21 dB at tt over 20 mismatch samples. The CS path gain rose
1.7 dB over the temperature range while the CG path stayed nearly flat. The global reference
current rose 62% from -20 to 85 C. M_CS, at a gm/Id near 14, gained 23% of gm from that,
while M_CG gained 9%, and the CS cascode gate, also taken from the global bias, moved the CS
drain and so its output conductance.

The CS stage now has its own constant-gm loop built from slices of the CS device (same
length and current density) against an rppd resistor, and the trim DAC and the CS cascode
gate take their current from that loop. The CS gain then follows R_L/R_loop, a ratio of
rppd resistors, as the CG path's gain does. With the code held, the trim bench gave 0.09 to
0.37 dB at tt over 20 samples, judged at -20 and 85 C with 1.08 and 1.32 V (first signoff run
of the reworked core; the final figures are in the README).

Input reflection of the first cut
---------------------------------

The first cut reached only -6.96 dB of S11 at 1.5 GHz (ac bench at tt). Its input carried
about 1.9 pF against the 1.0 pF budget, mostly the gate of the n = 5 CS device behind the
coupling capacitor. The CS stage was rebuilt at n = 3, with M_CS at about 13.5 uA/um (about
4 mA, 310 um at 0.13 um) and a load of three R_L units, so that its gate capacitance, which
scales with n gm/wT, fell. S11 became -9.50 dB at tt and -8.77 dB at ss_hot, the worst of the
first signoff run of the reworked core, and the noise figure at tt rose from 2.69 to 2.86 dB,
inside the 3.0 dB goal. Later changes moved these figures (see the plates of C_C below and the
README).

Code 8 off centre after the rework
----------------------------------

After the rework the ac bench at tt chose code 9 with 0.19 dB of imbalance at code 8, so the
trim range was no longer centred. M_CS and its cascode were widened from 300 um (30 fingers)
to 310 um (31 fingers) against the unchanged 60 um replica, which raises the CS current by
3.3% at a given code. The ac bench at tt now chooses code 8 with 0.06 dB, and codes 8 to 9
balance at every corner.

Detector mismatch
-----------------

The first-cut detectors met their load, settling and current figures, but a mismatch run of
the three detectors alone showed up to 4.55% difference of slope between twins (seed 8),
against the 1% that the trim residual allows. Turning off the mismatch of one device group at
a time showed that the sinks (2 um by 1 um, weak inversion) caused nearly all of it. Sinks of
2 um by 8 um cut the worst spread to 1.17% (detector_match bench, tt, 20 samples, 4 of them
over 1%), and no single device group then dominated.

A run that moved each mismatch parameter by one sigma on one detector gave 0.37% sigma of
rise, and showed two faults. The followers ran in moderate inversion (gm/Id near 24), so 1%
more current cut the rise by 0.33%, and the 2 um by 8 um sinks sat in triode. The largest
single term was the sink reference's PMOS unit. The detectors were rebuilt as follows:

- One gate-bias replica and one sink reference serve all three detectors, so their spread is
  common and drops out of the comparison.
- Each detector has one 4 um by 32 um sink at 2.6 uA, in saturation at every corner.
- The followers are 2 x 6 um by 0.25 um at about 1.5 uA each, in weak inversion (gm/Id near
  29), where 1% of current moves the rise by only 0.115%.
- The coupling capacitor is 0.38 pF, twenty times the gate, and the shared bias node carries
  2.4 pF so that it holds while the three tones start.

Per detector the rise now spreads 0.086% (sigma), and the detector_match bench gives at most
0.233% over 20 samples at tt. The load on each RF node rose from 21.6 to 26.0 fF, still inside
40 fF, and the three detectors draw 39 uA instead of 176 uA in test mode. The 50 to 60 ns
average after the tone's onset is within 0.37% of its final value at every corner.

Slow start of the global bias at ss_cold
----------------------------------------

In the whole-macro bench at ss_cold the global constant-gm bias started about 1.1 us after the
supply ramp, so the first version of the bench, which measured at 1.39 us, read 12.1 dB of
gain against 17 dB. The start-up device pulled vpc into vgn. With vgn stuck near 0.31 V in the
zero state, that device saw only about 0.35 V of gate drive at -20 C and slow process and
discharged the 1.5 pF of PMOS gates on vpc with nanoamperes. A stronger device of the same
kind made it worse, because vgn rose with it. The start-up device now pulls vpc to ground, so
the PMOS mirror turns on within 0.2 us at ss_cold, and it turns off once vgn lifts the sense
device. The startup bench shows 1.000 of the intended reference and core currents after
1 ns and 100 us ramps at every corner.

Settling of the CS gate after power-up
--------------------------------------

After the supply ramp the RFIN node rises to its bias and kicks the CS gate through C_C, so
the CS current overshoots and settles through R_G and C_C. With the earlier 20 pF C_C (0.3 to
0.5 us at the slow corners) the supply current at 1.7 us was still 3.4% (ss_cold) and 3.6%
(ss_hot) above its value at 2.19 us. The whole-macro bench therefore starts its tone 2 us
after the ramp. With the final 10 pF C_C the same ratio is 1.0024 at ss_cold and 1.0017 at
ss_hot (whole bench in the final signoff run).

Bench reading lost after a conversion
-------------------------------------

The first whole-macro bench read the supply at the end of the transient after ``linearize``,
which replaces the plot and drops the transient's vectors, so every run gave no value and the
function rows failed. The bench now takes the reading with ``meas`` before ``linearize`` and
echoes it at once.

Untrimmed spread from the CS bias loop
--------------------------------------

The trim bench with mismatch chose codes from 1 to 15 at ss_hot (20 samples, ``make
mismatch``), and the untrimmed imbalance reached 1.17 dB at tt, against 0.64 dB for the first
cut. Switching off the mismatch of one device group at a time in the ac bench (seeds 1 to 6,
tt) showed that the NMOS pair of the CS constant-gm loop caused it: with their mismatch off,
the balancing code stayed between 7 and 9 and the code 8 imbalance under 0.17 dB. Each loop
device was one 7.5 um slice at 0.13 um, about 1 um2, and the loop current follows the
difference of their gate voltages, only some 50 mV, so a few millivolts of threshold spread
moved the CS current by about 10%.

A longer loop device (15 um by 0.26 um at the same current) was tried first. It moved the
balance to code 15 at tt and brought back 0.40 dB of drift at -20 and 85 C with the code held,
because the loop no longer tracks the short-channel CS device. The loop now runs at four
times the current with four times the device area at the same density and length (30 um by
0.13 um, 400 uA a side, resistor a quarter), which costs about 0.7 mW. In the ac bench at tt
the balance is at code 8 with 0.004 dB, the held code gives 0.06 dB at -20 C and 0.005 dB at
85 C, and mismatch seeds 1 to 8 balance between codes 6 and 10 with at most 0.38 dB at code 8.

The larger loop also started late. Its start-up device, 1 um by 0.5 um, could pull the gate
of the four times wider PMOS diode only to about 0.4 V below the supply at ss_cold, so the
cascode gate behind it charged its 3.75 pF slowly and the loop came up 1.5 us after the supply
ramp. The start-up device is now 4 um by 0.13 um and the loop is up within 0.8 us at ss_cold.

The larger loop left the startup bench's reference operating point without a solution at
ss_cold, because its node set gave the PMOS gate nodes their tt voltages. The node set now
follows the supply, and the bench stops without a figure when the reference point carries no
current.

Tone lost in large transient steps
----------------------------------

With the rebuilt detectors the whole-macro bench read 17.17 dB at ff_cold, 0.8 dB under the ac
bench's 17.95 dB at 1 GHz, and a later window read lower still. The bench let ngspice take
steps of up to 1 ns, so the gear integration damped the 1 GHz tone by an amount that
depended on the rest of the circuit. With 20 ps steps over the whole run it read 17.93 dB but
took 3.4 min. The bench now adds a 50 ps pulse source from 2.27 us, whose edges force short
steps over the last 30 ns only, and reads 17.88 dB at ff_cold in 40 s.

Trim range too narrow for slow-corner mismatch
----------------------------------------------

The first DAC gave 24 + c units, so code 15 raised the CS current by 22% over code 8. The CS
transconductance grows more slowly than its current, so at 27 C that moved the CS gain only
about +0.93 dB, while code 0 took off about -1.5 dB. With mismatch at ss the code 8 imbalance
spread 0.41 dB (sigma) about a mean of -0.18 dB, and 4 of 100 fixed-seed samples still had
OUTN low at code 15; one of them held 0.54 dB at -20 C and 1.32 V (review of the CS stage
change). The DAC now gives 16 + 2c units, so code 8 is still 32 units and code 15 is 46.
With ss mismatch seeds the span from code 8 to code 15 is +1.3 to +1.7 dB at 27 C (ac bench,
ss_hot, eight seeds), and code 0 lies 3.6 to 4.6 dB away. A step is now about 0.2 to 0.3 dB.
The imbalance is now also judged with 20 mismatch samples at ss_hot, ss_cold and ff_cold, as
the project's own row imbalance_corners.

The wider range costs headroom at its top. At code 15 the CS current is 44% above code 8, and
M_CS sits at the edge of saturation: Vds less Vdsat is -1.5 mV at ss_hot and -5.6 mV at ff,
85 C and 1.08 V, with the cascode 149 and 21 mV clear (operating point of the ac deck, final
schematic). At code 8 M_CS is 50 to 56 mV clear at the same corners. Forced to code 15 at
ss_hot, the p1db bench reads -10.85 dBm against -9.32 dBm at the chosen code, still 9 dB
inside the limit, and one part in 100 chose code 15 at ss_hot (``make mismatch``). This is
left as it is; more headroom would need a lower supply drop in R_L/3 or less current range.

Coupling capacitor plates at the input
--------------------------------------

The 20 pF C_C of eight 41 um MIM capacitors put their bottom plates, about 0.17 pF by the
kit's extraction rules for Metal5, on the CS gate, which is only a few ohms from RFIN at
1.5 GHz. The schematic's wire estimate there was 20 fF, so it hid most of the S11 margin at
ss_hot (-8.11 dB with 170 fF, against -8.77 dB in the bench). C_C is now 10 pF (four
capacitors), the estimate on the CS gate is 100 fF with the plates, and M_CS went from 310 to
320 um to win back the lower gate divider, so that code 8 still balances at tt. S11 at ss_hot
is -8.41 dB with the plates counted (ac bench).

Input match left short of its aim
---------------------------------

Before the core was drawn, S11 at ss_hot was -8.41 dB (ac bench, schematic), and the aim for
the drawn core was -9 dB at every corner. Splitting the pin admittance by branch at tt gave
0.50 pF from the CG branch, 0.61 pF from the CS branch behind C_C, 0.13 pF from the sink and
0.26 pF from the pad, wiring and test path. The CG output conductance works against its load:
it divides the input conductance by 1 + gds R_L and adds about 0.3 pF through the OUTP pole.
These were tried on the schematic at ss_hot:

- L of 0.25, 0.3 and 0.4 um for M_CG cut its gds less than its gm, and the conductance fell to
  13.4 to 14.8 mS.
- 1.25 to 1.5 mA in M_CG gained only 1 mS, because gds rose as the drain-source voltage fell,
  and at 1.5 mA M_CG was 38 mV from triode.
- M_CG at 240 um and 1.2 mA, a saturated sink with its own replica (see below) and C_C of
  8.1 pF reached -9.20, -8.56, -8.96 and -9.84 dB at tt, ss_hot, ss_cold and ff_cold, but
  moved the balance to code 9 and raised the trim residual to 0.06 to 0.48 dB over 20
  mismatch samples at tt (trim bench, schematic). With the landed C_C of 10 pF it was 0.09 to
  0.43 dB, against 0.13 to 0.34 dB for the landed core.

The trim residual is the row with the least margin after S11, so the landed sizes were kept.
The drawn core gives -8.26 dB at ss_hot (signoff run, extracted core, C only), inside the -8 dB
limit but short of the -9 dB aim. Reaching the aim needs the CG output conductance taken out
of the match, for example a lower R_L with a changed load ratio, which moves the noise and the
balance, and is left open.

DC sink in triode
-----------------

The sink at RFIN takes its gate from the CG gate through a filter, so its drain-source voltage
is the difference of two gate-source voltages, below its saturation voltage at every corner
(0.152 V against 0.240 V at tt, ac deck operating point), and its output resistance is about
0.88 kohm. A sink with its own diode replica, L of 0.3 um and the CG gate replica on an rppd
resistor was saturated by 16 to 93 mV at every corner, with 3.3 kohm at tt. It also removed
the conductance that the triode channel had added to the match, about 1.1 mS of the 18 mS at
tt, so on its own it lowered S11 at ss_hot from -8.41 to -8.25 dB. The sink stays in triode.

Capacitors larger than a drawable MIM
-------------------------------------

The kit's Magic generator draws a cap_cmim of at most 30 um a side, and the DRC deck allows
5625 um2 for one MIM, so the 85 um C_CG, the 50 um C_SK and C_VC and the 41 um C_C units could
not be drawn. Each is now repeated units of 29 or 30 um a side with about the same value.

Generator columns too close to the gate bars
--------------------------------------------

With the generator's default full-length Via1 on every source and drain column, the Metal2
columns of devices at L of 0.5 um and more ended 0.15 um from the gate bars, under the 0.21 um
Metal2 space (KLayout DRC of the trim DAC, CS and CG cells). Those devices are drawn with 80 to
95% via coverage. One-finger devices at 0.13 um had a bottom gate pad under the Metal2 minimum
area, so the drawing adds a pad that grows away from the columns.

Guard ring spurs shorting the gates
-----------------------------------

The first CS cell shorted VDD to vbpcs in LVS. The Metal1 spurs that tie each guard ring to a
rail were drawn as wires centred on the ring, so they reached 0.3 um into the device and
touched the generator's Metal1 gate bar. The spurs now stop at the ring's centre line.

Operating point node sets on the extracted core
-----------------------------------------------

With the extracted core every macro bench stopped with a node set syntax error, because the
node sets named the CS stage's inner nets (xdut.xcore.xcs.vgn), which the flat extracted core
names otherwise. The macro benches now set only nets at the core's own level (vbpcs, idac) and
outside it, and still converge without stepping at tt and ss_hot. The start-up bench, which
places the core at its top level, keeps its inner node sets (signoff renames them there) and
gained node sets on idac, the CS gate, the cascode node and the outputs, because with the
extracted core its reference point had no solution at ss_cold.

Resistance in the drawn core
----------------------------

The core's first drawing met every row on the C-only extraction, but an RC extraction of it
gave 14.6 dB of core gain at tt against 17.4 dB, and 5.95 mA of core current against 7.35 mA
(core bench). Three causes were found in the RC netlist:

- The CS loop's 0.21 kohm resistor reached the loop pair through single vias and 0.4 um lines
  shared with other returns, so the loop current fell. The resistor now sits beside the loop
  pair, nr runs on 2 um of Metal5 and every joint is a via array. The core current became
  7.43 mA.
- The CG gate reached C_CG through about 39 ohm (0.2 um Metal2 and single vias), so the gate
  moved at RF. Both gate bars are now strapped on Metal3 through rows of Via2 and stacked to
  TopMetal1 beside the replica, which gives 10 ohm.
- The CS current returned through the Metal4 rail under the CG stage's gate capacitors, and
  the CG source reached RFIN through a few vias. The CS current now also returns on a
  TopMetal1 strap to the VSS trunk, and the CG source bar is doubled on Metal4 along its
  length with a via array.

With these changes the core gain on the RC extraction is 16.7 dB at tt (core bench). The
rest is still there. The ac bench on the RC extraction at tt chooses code 4 where the C-only
extraction chooses code 7, with 1.55 dB at code 8, a lowest gain of 14.71 dB against 16.21 dB,
S11 of -8.93 dB against -9.02 dB, a phase error of up to 5.64 degrees against 1.11 degrees and
an input conductance of 14.1 to 15.8 mS against 16.3 to 17.9 mS (``signoff sim`` ac at tt with
``parasitics = "rc"`` on the core). The solved network from RFIN to M_CG's source terminals is
still about 6 ohm, and full via coverage on M_CG's columns did not lower it.

Solving the RC netlist's resistor network with 1 A into RFIN later showed that 5.0 of the
6.0 ohm lay in one element next to the CG stage's RFIN landing, which went up to TopMetal1
through a single TopVia1 (2.2 ohm in the kit's extraction rules) and four Via4 (9 ohm each).
The landing now runs the whole height of the Metal4 link between the M_CG and M_SK bars, with
a column of TopVia1 and a Via4 array, and the network is 2.7 ohm. The same solution for the
CG gate gave 10.0 ohm from the M_CG gates to the C_CG terminals, mostly in the stack beside
the replica (two Via3, two Via4 and one TopVia1). That stack is now 2 um square with full
arrays and four TopVia1, which gives 5.5 ohm. With both changes, the ac bench on the RC
extraction at tt (``make macro-rc``, DAC of 24 + c units) chooses code 2 where the C-only
extraction chooses code 6, with 1.05 dB at code 8, a lowest gain of 15.21 dB against 16.17 dB,
S11 of -8.84 dB against -8.98 dB and a phase error of up to 7.09 degrees against 1.11 degrees.
Before the two changes the same run chose code 0 with 1.56 dB at code 8 and a lowest gain of
14.72 dB, and after the RFIN landing alone code 2 with 1.11 dB and 6.10 degrees. The C-only
figures moved by less than 0.002 dB. The phase error rose as the resistance fell and was not
explained.

The core's own configuration extracts resistance, but the macro's configuration keeps the
C-only extraction, because the finger merge that keeps CI inside its time needs every finger
of a device on the same nets, and an RC netlist gives each finger its own terminal nodes. The
macro rows therefore do not see the remaining resistance, and the trim range would be short
by two codes at the bottom if the RC figures hold.

Cost of the extracted core in CI
--------------------------------

With the extracted core each trim transient took about 21 s against 7 s on the schematic,
and ``signoff run signoff/irinc.toml`` took about 32 minutes on 8 cores instead of 10. The
trim bench's 80 samples took most of it, and a clean clone's ``.ci/run`` took 36 minutes in
CI, over the 30 minutes that it aims at. Nearly all of a transient's time was spent
evaluating the transistors (18.5 of 20.5 s of analysis in one detector reading), because Magic
writes every finger of a drawn device as its own instance: 427 transistor instances in the
core, where the schematic had 95.

``make extract`` now merges the fingers that share their four nets, their model and their
geometry into one instance with m (layout/merge_parallel.tcl), which leaves 65 instances and
every capacitor of Magic's extraction, and the macro's configuration simulates that netlist.
Without mismatch, one detector reading at tt gave the same three levels to 13 uV (0.003%) on
both netlists, and it took 5.8 s against 21.4 s. The trim bench at tt and ss_cold with 20
samples each took 3 min 10 s on 8 cores, and a clean clone's ``.ci/run`` took 12 to 16 minutes (14 min 17 s on commit 99c1614).

The merge changes the mismatch. The kit draws a length and a width offset for each instance
that do not shrink with m, as it does for a schematic device with many fingers, while the
per-finger netlist averages them over the fingers. A 10 um by 0.13 um NMOS at m = 8 spread its
current by 3.4% (sigma, 30 seeds) against 2.0% for eight separate fingers. The merged netlist
therefore carries the schematic's mismatch, which is the wider of the two. Over 100 samples at
tt the untrimmed imbalance reached 1.24 dB on the merged netlist against 0.89 dB on the
per-finger netlist (``make mismatch``, each with its own DAC of the time).

Imbalance after trim on the extracted core
------------------------------------------

With the core extracted (capacitance only, per-finger netlist) the trim bench gave 0.16 to
0.45 dB at tt for 19 of its 20 mismatch samples, but sample 13 reached 0.52 dB at -20 C and
1.08 V with its code held, and 0.518 dB at ss_cold (signoff run). Sample 13 was 0.86 dB out at
code 8, and the tester chose code 6 at 27 C and 1.2 V, which left 0.20 dB there, because codes
5 and 6 lay 0.39 dB apart by the detectors. The balance then drifted by 0.32 dB at -20 C and
1.08 V. The DAC then gave 16 + 2c units, and the CS gain grows faster than its current at the
low codes, so the steps below code 8 were twice those above it. The extracted core also
balances lower than the schematic (code 7 against 8 at tt), where the steps are larger.

The printed imbalance at each held condition showed that the drift is largest at -20 C and
1.08 V in nearly every sample (trim bench at tt, merged netlist, 20 samples: 0.06 to 0.33 dB,
with the residual at 27 C at most 0.08 dB), while the other four conditions stay under 0.22 dB. So the step, not
the drift, was the part that could be cut. The DAC now gives 24 + c units with the same unit
and switches, which halves the step: near balance a step is about 0.1 to 0.2 dB, and the code
that balances the typical extracted core is 6. The range runs from 0.75 to 1.22 of the code 8
current, which is 32 units as before. This DAC had been left once for a wider range (see "Trim range too narrow for
slow-corner mismatch"), when the CS loop's NMOS pair still spread the balance by 0.42 dB.

Results with 24 + c units, each on the netlist named:

- per-finger netlist, tt, 20 samples (``signoff sim ... trim -D core_extraction=``): 0.08 to
  0.33 dB, codes 3 to 9. The part with 0.90 dB at code 8 trims to a residual of 0.004 dB and
  reaches 0.33 dB at -20 C and 1.08 V.
- merged netlist, ``make mismatch`` with 100 samples: 0.07 to 0.36 dB at tt with codes 1 to
  11, and 0.00 to 0.22 dB at ss_hot with codes 1 to 13. The tester rejected no part.

The range is now the narrower margin: one part in 100 needed code 1 at tt and one at ss_hot.
With 22 + c units (code 8 balanced at tt) one part in 20 needed more than code 15 and was
rejected at tt and at ss_cold (trim bench, merged netlist, 20 samples each), so the fixed part stays at 24 units.

The same sample 13 also stopped the tt run once, because ngspice wrote a note about gmin
stepping into the middle of a reading and the tester refused the garbled line. The tester now
keeps ngspice's notes apart from its readings.

Tester output runs that shared a name
-------------------------------------

When the tester chose code 8, its untrimmed and trimmed output runs both wrote
``outputs_8``, so the first run's deck and log were gone when ``make mismatch`` read 86.7 dB
of untrimmed imbalance for ss_hot sample 45. That reading could not be traced. The output runs
are now named by their stage and code (``outputs_untrimmed_08``, ``outputs_trimmed_08``), and
the tester's decks take the node sets of the macro benches, so that they start from the same
operating point. No reading of that size came back in the 200 samples of the next ``make
mismatch``.

Operating point of the core bench
---------------------------------

The core bench (signoff/nc_core.toml, RC extraction) finds its operating point only through
ngspice's transient fallback, which signoff notes at every run. Node sets on the core's
vbpcs and idac, as in the macro benches, let true gmin stepping converge and gave the same
gain (16.975 dB at tt), but under the planted layout fault signoff keeps only the nets that
are labelled in the top cell, so the node set line lost its net and every fault run stopped
with a syntax error (clean-clone CI run). The bench keeps the bias cell's node sets only, and
the note stands; labelling vbpcs and idac in the top cell would allow the node sets.


Compression of the real-number model
------------------------------------

The model's first compression fit took each path's gain ratio between -35 and -8 dBm at the
pin and gave the model a P1dB of -10.98 dBm at tt against the transistors' -7.13 dBm
(``signoff sim`` of the model bench at tt, core extracted, against the p1db bench of the CI run
on 99c1614). Two faults added up. The pin swings more at a large tone, because the CG device's
gm rises, so the ratio at the pin overstated each path's compression; the fit now takes the
ratio from the source. And the tanh limit acts before each path's pole on its low-frequency
gain, which is about 1.12 times the gain at 1 GHz, while the fit had used the gain at 1 GHz,
so the model compressed at a lower drive than the fit assumed.

With both mended, a limit fitted at -8 dBm still put the P1dB 0.6 dB low at ss_hot, because the
transistors' compression is steeper than a tanh's (0.33, 1.31 and 3.01 dB at -11, -8 and -5
dBm at code 8, ``signoff sim signoff/irinc.toml model --corner ss_hot``, core extracted). The bench now fits at the level where the differential
gain compresses nearest 1 dB. At ff_cold a path expands by up to 0.26 dB at -11 and -8 dBm,
and a tanh limit fitted there barely compressed at all (no 1 dB point up to -2 dBm), so a
level at which any path expands is passed over. The remaining difference is the tanh's shape;
the model's P1dB is reported beside the transistors' in the README and has no row.

Noise analysis at one frequency
-------------------------------

With a single frequency point, ``noise ... lin 1 1e9 1e9 1`` leaves only the spectrum plot
(noise1) and no integrated plot, so ``setplot previous`` went to the AC plot and
``onoise_spectrum`` was not found (first ``signoff sim`` run of the model bench at tt). The bench names the plot
``noise1``.

Reading numbers in the model
----------------------------

Verilator's ``$sscanf`` returns -1, not the number of items read, when the input ends before
the last conversion, so the first parameter reader rejected every line. The model now splits
each line into words and reads each word alone. The unit tests then found that a word such as
``4.0.1`` or ``.`` was read as 4.0 or 0, so a lone ``.`` could turn a path off; the reader now
checks the whole word against the form of a number. They also found the harness's lock-in one
sample step (7.2 degrees at 1 GHz) late against RFIN, and integer division in two of the bench's
fits when given integers; both are mended, and no figure of the bench depended on them.

Start-up state of the model's trim
----------------------------------

The model first set its CS gain from TRIM in its initial block, while the harness set TRIM to
8 in another initial block at the same time, so the model could start settling from code 0
(found by reading the two files, not by a failing run; every bench waited 1 us before its
first reading). The model now takes the settled state of the code that its pins give at its
first sample.

Wiring resistance of the drawn core
-----------------------------------

On the RC extraction the core balanced near code 3 at tt (0.90 dB at code 8), its balun phase
error reached 7.49 degrees and its noise figure 3.90 dB, against 0.13 dB, 1.24 degrees and
2.92 dB C-only (core bench, commit 01e1844). The CS gate was fed through 17.4 ohm of thin
Metal2 stubs and single vias, in series with the gate and so uncancelled, the cascode gate
reached C_VC through 89 ohm, RFIN reached M_CG's sources through 2.74 ohm from one end of its
bars and M_CG's drains reached R_L through 22 ohm. The stages were redrawn: M_CS and its
replica as two-finger units with strapped gate lines (1.1 ohm to the C_C plates), a wide
cascode gate strap over C_VC (0.7 ohm), RFIN fed along the whole M_CG bar (0.52 ohm) and OUTP
on TopMetal2 into the two halves of R_L (3.3 ohm). doc/layout.rst gives the current table.

Phase error over the corners
----------------------------

After the wiring repairs the RC core still showed +4.0 degrees at ss_hot and -3.3 degrees at
ff_cold (OUTN lagging at the slow corner and leading at the fast one). Three attempts, on
probe copies of the RC netlist: C_OUT of 13 and 12 um MIM only moved both corners the same
way (+2.4 and -4.3 degrees at 13 um); C_OUT as a fixed capacitor showed that the MIM's cap
corner alone made about 2 degrees of the spread, because the OUTP pole has no MIM; C_OUT as an
NMOS gate capacitor of 24 um by 1 um, whose oxide corner follows the mixer gates on both
outputs, gave +2.0 and -2.1 degrees and was kept. The core bench now gives 1.38 to 2.58
degrees at the four corners (signoff run of nc_core in the working tree, RC extraction).

Code 8 after the repairs
------------------------

With the repairs the RC core read -0.25, -0.29, -0.42 and -0.18 dB at code 8 at tt, ss_hot,
ss_cold and ff_cold. R_LOOP went from 3 to 3.1 um (3% more resistance, so 3% less CS
transconductance), which gives -0.01, -0.05, -0.17 and +0.06 dB, and the macro on the C-only
extraction now balances at code 8 at tt. ``make macro-rc`` chooses code 7 with 0.16 dB at code
8, a lowest gain of 15.63 dB, S11 of -8.99 dB and 2.08 degrees of phase error.

Input match after the repairs
-----------------------------

The repairs added 14 fF on RFIN and 23 fF on the CS gate (117 and 150 fF, C-only extraction),
so S11 at ss_hot fell from -8.25 to -8.12 dB (signoff run of the macro, C only). Five more
attempts were simulated on the schematic with the extraction's capacitances added as wire
loads (-8.43 dB at ss_hot for the landed cells): the CG at 1.5 times its current with R_L at
2/3 and the CS replica at 4 fingers (-9.57 dB, NF up 0.2 dB and three bias devices out of
saturation at ss_hot); the same at 4/3 (-9.25 dB, NF at tt 3.04 dB, bias devices out of
saturation, and the bias diode fault no longer caught); a cascode on M_CG (-10.03 dB, NF at
ss_hot 3.76 dB); load ratio 2.5 (-9.24 dB, NF at ss_hot 3.63 dB); and a wider CS cascode
(-9.27 dB, start-up bench's reference point no longer converging at ss_cold). gds R_L is the
load drop over the Early voltage, so a lower R_L at a held drop does not change it, and each
gain in conductance must be paid in CS density, noise or a cascode. None was kept, and the aim
stays open in signoff/pending.

Slow operating points on the RC extraction
------------------------------------------

Each operating point of the core's RC netlist (about 7,000 resistors) fails Newton and gmin
stepping and converges by source stepping in 6 to 11 s, so the core bench does not sweep the
codes. It prints the signed imbalance at code 8, whose sign shows where the balance lies.

Power-down mode
---------------

EN is a static CMOS input like the trim pins. With EN high the macro runs as before. With EN
low every current source is off, every gate of a loop is pulled to the rail that keeps it off,
and the trim code stays on its pins, so the part wakes with the code that the tester chose.
Each block buffers EN with its own minimum inverter, so only EN crosses between blocks.

The switches, all off in normal operation and all of minimum length and 0.5 to 2 um wide except the RFIN hold:

- Bias cell: PMOS pull-ups on vpc and vbp (the PMOS mirror and every unit copied from vbp,
  which are the CG replica feed and the detectors' units), NMOS pull-downs on vgn, vcas and
  the start-up node st. The start-up pull-up MS1 takes its gate from the inverted EN instead
  of VSS, so it draws nothing when off.
- CG stage: an NMOS pull-down on vbcg (the M_CG gate, and through R_SKF the sink gate) and a
  weak hold on RFIN, a 0.15 um by 20 um NMOS of about 0.5 Mohm whose narrow drain adds
  almost nothing to the input.
- CS stage: a PMOS pull-up on vbpcs (the loop mirror, every DAC unit and the cascode feed),
  NMOS pull-downs on the loop's vgn, on vcas, on idac (and through R_G on the M_CS gate) and
  on st, and the loop's MS1 gated like the bias cell's.
- Test attenuator: a NAND of TEST_EN and EN drives the injection switch and the detectors'
  enable, so EN low overrides TEST_EN and no test tone reaches RFIN.

In the off state RFIN sits near 0 V, OUTP and OUTN at VDD through their loads, and the
detector outputs at 0 V through their clamps. The only nodes without a switch are the inner
nodes of stacks whose devices are all off (the CS drains under the cascodes, the loops'
cascode sources, the DAC's steering nodes and the detectors' follower sources and supplies).
They carry no signal and rest where the leakage of the two sides balances, within about 50 mV
of VSS at tt. The leakage is set by the wide devices with the full supply across them, of
which M_CG (300 um at 0.2 um, VDD on its drain through R_L) is the largest. With RFIN held
hard at 0 V it leaked 2.6 uA of a 3.7 uA total at ff, 85 C and 1.32 V. The 0.5 Mohm hold lets
its own leakage lift RFIN by tens of mV, so that its gate-source voltage goes negative and the
total falls to about 1.2 uA there (see the note on the hot fast crossing below). RFIN then
settles from its 0.3 V operating level through the board's coupling capacitor with a time
constant of about 0.5 ms per nF, so the off bench reads the current 4 ms after EN falls.

A large signal at the antenna while the macro is off swings RFIN below VSS on its negative
peaks, where M_CG (gate at 0 V) and, through the CS device's drain-gate capacitance, the CS
cascode conduct from the loads. At 0 dBm and 1 GHz this draws about 50 uA from VDD at tt and
lets a tone of tens of mV reach the outputs. Nothing is left in a wrong state, and the wake-up
after such a signal is as fast as after a quiet off period. A header switch in the loads
would remove it, but costs gain and the balance of the loads, so the current is reported
instead.

EN rising releases the switches in the state that a supply ramp leaves: both loops' PMOS gates
at VDD, their NMOS gates at 0 V, and st free to rise through MS1. Each start-up then fires as
on a ramp. The CS loop's start-up pulls vbpcs down before the cascode gate has risen, so the
DAC overdrives idac (about 1.07 V at ss_cold) and the CS stage draws about twice its settled
current for a few hundred ns. The gain first overshoots its settled value by up to 2.6 dB
(at tt) and then settles as the M_CS gate relaxes through R_G into C_C and RFIN rises to its
operating level, within 0.5 dB after 0.6 to 1.0 us over the corners (wake-up bench).

Off current at the hot fast crossing
------------------------------------

The first cut held RFIN at 0 V with a 0.5 um switch. The off bench on the schematic read
0.085 uA at tt and 0.12 uA at ss_hot, but 3.66 uA at ff, 85 C and 1.32 V, the crossing where
leakage is highest. A probe of every device's drain current in the off state at that crossing
found M_CG carrying 2.6 uA (its full 1.32 V from OUTP to a grounded RFIN at Vgs = 0), the CS
stack 0.25 uA, and each detector's followers 0.15 uA into the clamp on their filtered source.

Three changes were tried, each on the schematic at that crossing:

1. RFIN's switch as a 0.15 um by 5 um device (about 0.13 Mohm), so that M_CG's own leakage
   lifts RFIN and its gate-source voltage goes negative: 1.81 uA in the operating point.
2. The same at 20 um (about 0.5 Mohm): 1.57 uA. At 60 um the gate leakage of the switch
   itself grew and only 1.52 uA was reached.
3. A PMOS header on each detector's followers, off with the detectors: 1.16 uA at the end of
   the off bench's 4 ms transient (RFIN settles through the 0.5 Mohm switch from the board's
   1 nF block with a 0.5 ms time constant, hence the long run).

The 20 um switch and the headers were kept. With the switch drawn, ``make off-leakage`` on
the extracted core (capacitance only) gives the same 1.16 uA. The rest is the CS device and its cascode
(0.25 uA as a stack of two off devices), M_CG and the sink as a stack (0.33 uA with RFIN near
0.07 V) and about 0.2 uA spread over the bias switches and gate leakage. Lowering it further
would need a gate below VSS or a series switch in the loads, which costs gain and the balance
of the loads that the RC repairs set. The figure at the four corners is at most 0.12 uA (signoff run with the core extracted),
and the crossing stays listed in signoff/pending with its figure.

Detectors' fall after the test tone
-----------------------------------

The settling bench stops the tone after a code step and times the detectors' return to their
baselines. On the schematic at ss_cold every detector stayed more than 1% of its rise from
its baseline until 66 ns after the tone stopped, against the 50 ns that the tester waited
before its final baseline read (45 ns at tt). The bulk
of the fall is over within 30 ns. The rest is a tail common to the three detectors, about
1% of a rise, with a time constant near 45 ns: the shared gate bias vbias sits on 2.4 pF
behind 1/gm of the replica followers plus the 16 kohm level shift, about 17 kohm, and the
tones' charge through the three gate resistors moves it by about 0.1 mV. The tail is common
to the three detectors, so it hardly moves the ratios that the trim search reads, but it is
read directly by the final baseline check. The tester now waits 100 ns after the tone stops,
where the residual at ss_cold is 0.55% of a rise, and the row tone_fall_settling holds that
wait.

Source tie of the bias pair
---------------------------

In the first drawn bias cell, MN1 and MN3 had their sources tied only to their own guard
rings, which reached the VSS rail through Metal1 spurs several microns away. The RC extraction
gave the unit current 0.60% above the schematic at tt (0.38 to 0.72% over the four corners,
``signoff run signoff/bias.toml``). The loop sets the current from Vgs(MN1) - Vgs(MN2) =
I R1, so resistance under MN1's source subtracts from R1. MN1 and MN3 now also drop straight
to the VSS rail on Metal4, which brought the current to 0.16% below the schematic at tt. With
the resistors of one group of nets scaled by 1e-3 in a copy of the extraction, the nr wiring
from the MN2 sources to R1 lowers the current by 1.2% and the supply wiring raises it by 0.7%,
so widening nr would move the cell above the schematic rather than closer to it.

Detector match on the drawn wiring
----------------------------------

The first drawn detectors matched within 2.37% (``signoff run signoff/detectors.toml``, RC
extraction), against the 0.5% that the layout may take of the 1% budget. On the RC extraction
1 fF more on a detector's gate lowers its rise by 0.58% and 1 fF on its input by 0.17%, and
the first cut ran the tap lead up and along the cell's left edge, 11 fF more than the outp
lead. The tap lead was shortened, every gate stub and gate lead was given one length, the
replica was interleaved between the followers, and TopMetal1 branches on the outp and outn
leads balance the rest. The match is now 0.12 to 0.14% at the four corners. Each gate net
carries about 19 fF of wiring where the schematic estimated 3 fF, so every rise is about 9%
lower on the extraction. The three lose the same share.

Wiring resistance in the injection path
---------------------------------------

The first drawn test attenuator gave an injection ratio 4.6% below the schematic at tt on its
RC extraction. Scaling the resistors of one net group at a time showed the inject net 1.4%,
VSS 1.0%, the switch side 1.0%, TESTIN 0.5% and the tap 0.2%. Each Via1 to Via4 is about
9 ohm in the extraction, and a single via in a 4 kohm injection branch costs about 0.07%. The
resistor heads now rise through 2 by 2 via arrays, the inject bus is 1.6 um of Metal3, the
switch is strapped along its whole columns, and the tap's bottom units reach the rail
directly, which brought the error to 2.1% at tt. What is left is mostly capacitance on the
switch side and the inject net.

Injection ratio over the corners
--------------------------------

R_INJ and the tap divider were drawn as units of one rppd, so that the ratio of RFIN over
TAP would hold over the corners. It does not: TAP is a ratio of units (1/11 of TESTIN), but
RFIN is TESTIN times the 45 ohm of the antenna source and the CG input over R_INJ, so the
ratio follows 1/R_INJ. On the schematic with a fixed 50 ohm in place of the CG input
(``signoff sim signoff/test_atten.toml injection --schematic``) the ratio is 0.380 at tt,
9.9% lower at ss_hot, 7.9% lower at ss_cold and 10.5% higher at ff_cold, and the ss_hot deck
rerun with typical resistors gives -2.0%, so 7.9 points come from the rppd corner. The old
single R_INJ gave the same spread. The block's row therefore judges the drawn block against
the schematic at the same corner (at most 3%, met with 1.9 to 2.3%), and the spread is
reported. In the macro the CG input's 1/gm follows the bias cell's rppd too, and what the
spread costs the tester is in the detector gain row, which is met at every corner.

Antenna diodes
--------------

The first assembly put the kit's ``dantenna`` beside each gate-only pin. LVS then found every
protected pin shorted to VSS: Magic's extraction merges the diode's cathode with the
substrate once the diode sits in a cell below the top (``merge "d1/D1" "sub!"`` in the
extraction file, also in a test cell with one diode). Each diode is now the drain of a 1 um
NMOS held off, with gate, source and ring on VSS, which Magic extracts as a transistor and
the kit's antenna deck counts as a diode, because it takes any N+ diffusion of more than
0.16 um2 on the net.

RFIN line of the assembly
-------------------------

The first assembly ran RFIN from the left edge to the core on 10 um of TopMetal1 over the
attenuator's VDD rail, which added 33 fF to RFIN over the core alone and took S11 at ss_hot
to -8.05 dB against the -8 dB limit (ac bench on the assembled macro's extraction). The line
is now 2 um of TopMetal2 with the attenuator 2.5 um below it and the bias cell 10 um above
it, which adds 20 fF and gives -8.12 dB, the figure that the core alone gave with estimated
wire loads.

Model detector rises on the assembled macro
-------------------------------------------

With the blocks drawn, the model bench characterised each block on its own extraction, and
the model's tap detector rose 19.8% above the assembled macro's at tt (16 to 24% over the
corners). The tap runs about 400 um under the core to the detectors, and the route and its
drops add 49 fF on the tap's 0.9 kohm, which the attenuator alone did not see. The model
bench now reads the capacitance that the macro adds on each shared net (tap, OUTP, OUTN) from
the assembled extraction, as the macro's total less each block's own, and loads the blocks
with it. The error is then 2.8% at tt.

Node sets on the flat macro
---------------------------

The tester and model command benches include the benches' operating-point guide, which names
the bias cell's and the core's inner nets as the schematic does (``xdut.xbias.vpc``). signoff
renames these in its own decks, but not in decks that a command bench writes, and ngspice
stops with a syntax error on a node set whose first node is missing. The command benches now
write the guide with the flat extraction's names (``xdut.xbias_vpc``) when the macro's
subcircuit instantiates no block.

Sign-off time of the assembled macro
------------------------------------

With every block drawn, ``make signoff`` on commit 8bbf715 took about 36 minutes on 8 cores
against 19 minutes for the CI run before the assembly. The macro's own configuration ran its
whole bench on signoff's per-finger extraction, 9.5 minutes for four corners, and the model
bench characterised the blocks on their per-finger extractions. Both now take the netlists
with the fingers merged (``make extract``), as the macro's rows do: the macro's check took
1.1 minutes with the same gains, and the model's rows at tt were unchanged. ``.ci/run`` on a
clean clone of afafbb7 then passed in 26 min 14 s. Each detector reading of the trim bench is
a 60 ns transient at 20 ps steps, about 9 s of CPU on the extracted macro as on the
schematic blocks, and 80 trim samples remain the largest share.

Read noise of the tester's detector reads
-----------------------------------------

ngspice's devices are silent in transient, so the trim, detector and settling benches read
noiseless detectors, and the tester's procedure averaged each detector over 10 ns. The
read_noise bench (``tester/trim.tcl noise``) estimates the noise of the procedure's own reads
from .noise of the detector outputs in test mode at the chosen code, with the length and time
of each read from the procedure's waits. With 10 ns reads (assembled macro extracted with
capacitance only, 27 C and 1.2 V with each corner's process), DETP less DETN in a rise carried
234 to 236 uV rms against a code step of 205 to 218 uV, and each baseline's change from step 1
to step 5 carried 407 to 444 uV rms against the 584 to 933 uV that step 5 allows, so step 5
could reject a third of good parts. DETP less DETN has about 32 nV/rtHz from 1 to 10 MHz. Each
detector alone has about 150 nV/rtHz at 1 MHz and 2.1 uV/rtHz at 1 kHz, almost all flicker
noise of the global bias cell's devices, the VBP mirror and the detectors' bias unit (.noise
with its device contributions at tt). The 16 kohm level shift turns that current noise into a
voltage on the shared gate bias, so it is common to the three detectors. The first baselines were also read 1 us after code 8 was set,
while the baselines were still settling after TEST_EN rose (2.4% of a rise at tt).

The reads are now 10 us with the tone on and 50 us for the baselines, and the first baseline
waits 5 us after EN and TEST_EN rise. A rise then carries 0.061 to 0.069 of a code step, and
noise alone makes step 5 reject at most 0.0074% of good parts (read_noise bench at each
corner). The common flicker noise sets a floor on the baselines, because the change of a
flicker-noise read depends on the ratio of the reads' spacing to their length, and longer
baselines also lengthen the test. Lowering it at its source would need a level shift that does
not pass the bias current through a resistor. The rows read_noise_rise and
read_noise_baseline hold the estimates, and enable_settling holds the 5 us wait (1.46 to
2.13 us over the corners, test_enable bench). The model trim case baseline_drift, a drift of
500 V/s, is now rejected at step 2, because the drift adds about 15 mV to the rises before
step 2 judges them. It stays as a listed miss, and baseline_drift_slow (20 V/s) is caught at
step 5. In the CI run of bd39cb4 the read_noise bench took 3 minutes for the four corners and
test_enable 1.5 minutes, and the model's trim search, whose cases now simulate about 150 us
of test each, took 11 minutes beside the other targets. The whole run took 53 min 56 s, of
which the trim bench's 80 mismatch runs took 34 minutes, with one detector reading at 20 s of
CPU on that machine.
