# Irinc

Irinc is an inductorless wideband balun LNA hard macro on IHP SG13G2 for the multi-band
receiver of a software-defined radio. It takes a single-ended 50 ohm antenna input from 0.2 to
1.5 GHz and drives a balanced voltage into a passive mixer. A common-gate (CG) stage matches
the input with its own transconductance. A cascoded common-source (CS) stage with n = 3 times
the CG transconductance and a load of R_L/3 senses the same input with inverting gain, so the
CG device's noise and distortion appear in phase at both outputs and cancel in the
differential output while the signal adds. Cancellation needs equal path gains, so the CS
current carries a 4-bit trim that the production tester sets through an on-chip test
attenuator and three matched envelope detectors. The macro contains no logic, so it has no
OpenROAD flow, no Icarus reset test and no logic fault. doc/datasheet.rst is its user guide.

```
 TESTIN ─[test_atten: R_INJ, switch, tap]──┬─ tap ───────────────[detectors]── DETP, DETN, DETR
                        │ TEST_EN           │                      ▲   ▲  (TEST_EN)
 RFIN ─(pad)──●─────────┴──[cg_stage: M_CG, sink, R_L]──────────── OUTP ─► mixer switches
              │                          ▲ VBP                         │
              └─C_C─[cs_stage: M_CS, cascode, R_G, R_L/3, CS loop]─── OUTN ─► mixer switches
                        ▲ idac (replica)               │ vbpcs
 TRIM[3:0] ──[trim_dac: 24 + code units]◄──────────────┘
 [bias: global constant-gm cell with start-up] ──► VBP (CG stage, detectors)
 EN ──► every block (power-down switches; EN low overrides TEST_EN)
```

## Results

Every block is drawn, and every figure of the macro below comes from the assembled macro
extracted from its layout (capacitance only, fingers merged), so the wiring between the
blocks is in every row. "signoff run" is `signoff run signoff/irinc.toml` with the corners tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C).
Every bench trims at 27 C and 1.2 V with the corner's process, as the tester does, and holds
that code at the corner's temperature and supply.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Gain, lowest from 0.2 to 1.5 GHz | at least 11 dB | 15.81 | 15.25 | 15.20 | 16.36 |
| Noise figure, highest in the band | at most 3.8 dB | 3.03 | 3.50 | 2.75 | 2.64 |
| S11, highest in the band | at most -8 dB | -8.81 | -8.12 | -8.53 | -9.34 |
| Input 1 dB compression at 1 GHz, read over the first 8 ns of a tone (a continuous tone compresses earlier, below) | at least -20 dBm | -7.09 | -8.43 | -8.24 | -6.33 |
| Imbalance after trim, 20 mismatch samples | at most 0.5 dB | 0.09 to 0.33 | 0.02 to 0.22 | 0.03 to 0.35 | 0.00 to 0.17 |
| Imbalance at code 8, 20 mismatch samples | reported | 0.01 to 0.73 | | | |
| Detector gain estimate error | at most 1 dB | 0.08 | 0.20 | 0.03 | 0.30 |
| Power in normal mode | at most 18 mW at tt | 8.19 | | | |
| Noise figure (stretch) | at most 3.0 dB at tt | 3.03 (missed) | | | |
| IIP3 at 1 GHz (stretch), tones at 0.96 and 1.04 GHz of -25 dBm each, read over their first 30 ns (closer and larger tones below) | at least 0 dBm at tt | +7.40 | | | |
| Whole macro from a supply ramp, gain at 1 GHz | at least 11 dB | 16.85 | 16.37 | 16.41 | 17.31 |
| Start-up, supply current after supply ramps and EN edges over intended | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| Detector matching, 20 mismatch samples | at most 1% | 0.01 to 0.41 | | | |
| Off current with EN low (project row) | at most 1 uA | 0.063 | 0.079 | 0.002 | 0.116 |
| Wake-up after EN rises, gain within 0.5 dB (project row) | at most 2 us | 0.74 | 0.94 | 0.98 | 0.60 |
| Imbalance read settled after a code step 0 to 15 (project row) | at most 1000 ns | 480 | 660 | 520 | 390 |
| Detectors within 1% of baseline after the tone stops (project row) | at most 100 ns | 55 | 68 | 78 | 38 |
| Detector settling to 1% after the tone starts (project row) | at most 50 ns | 23 | 30 | 31 | 20 |
| Baselines settled to 0.1% of a rise after EN and TEST_EN rise (project row) | at most 5 us | 1.79 | 2.13 | 2.11 | 1.46 |
| Rise noise of DETP less DETN over one code step, 10 us reads (estimate from .noise, project row) | at most 0.1 | 0.065 | 0.069 | 0.069 | 0.061 |
| Good parts rejected by step 5 on noise, 50 us baselines (estimate from .noise, project row) | at most 0.1% | 0.0061 | 0.0074 | 0.0074 | 0.0032 |
| Model gain less transistors' gain at 1 GHz, codes 0, 8, 15 | at most 0.5 dB | 0.030 | 0.032 | 0.036 | 0.027 |
| Model gain less transistors' at 0.2, 1 and 1.5 GHz, codes 0, 8, 15 (project row) | at most 0.5 dB | 0.20 | 0.25 | 0.25 | 0.17 |
| Model's balance code less the transistors' (project row) | at most 1 | 0 (7, 7) | 0 (7, 7) | 0 (6, 6) | 0 (8, 8) |
| Model's detector rises at code 8 less the transistors' (project row) | at most 10% | 2.8 | 3.0 | 4.0 | 2.8 |
| Model noise figure at 1 GHz, beside the transistors' | reported | 2.80 (2.83) | 3.23 (3.26) | 2.54 (2.55) | 2.45 (2.48) |
| Model input 1 dB compression, beside the transistors', both read over the first 8 ns of a tone | reported | -5.55 (-7.09) | -8.70 (-8.43) | -7.80 (-8.24) | -7.17 (-6.33) |
| Macro gain at 1 GHz from a supply ramp, irinc_macro.toml (rerun on the merged netlist) | at least 11 dB | 16.85 | 16.37 | 16.41 | 17.31 |
| Core gain at 1 GHz, code 8, core alone (RC extraction) | at least 11 dB | 16.91 | 16.44 | 16.53 | 17.25 |
| Core imbalance at 1 GHz, code 8 (RC extraction, project row) | at most 0.35 dB | 0.01 | 0.05 | 0.17 | 0.06 |
| Core balun phase error, 0.2 to 1.5 GHz (RC extraction, project row) | at most 3 deg | 1.38 | 1.72 | 2.58 | 2.16 |
| Bias unit current less the schematic's (RC extraction, project row) | at most 2% | 0.16 | 0.22 | 0.18 | 0.14 |
| Injection ratio less the schematic's (RC extraction, project row) | at most 3% | 2.13 | 1.91 | 1.91 | 2.34 |
| Detector rise match, block alone (RC extraction, project row) | at most 0.5% | 0.13 | 0.14 | 0.12 | 0.14 |

The figures come from `make signoff` on commit 8bbf715, which ran `signoff run` on every
configuration in signoff/ side by side. All six ended SIGNOFF PASS: the macro with its two
planted circuit faults caught, the core with its planted layout fault, the assembled macro
with DRC, LVS and its abstract, and each block with DRC, LVS and its row. The whole run took
about 36 minutes on 8 cores. `.ci/run` on a clean clone of afafbb7, with an empty HOME and
nothing beside the clone, passed in 26 min 14 s on 8 cores, with every configuration ending
SIGNOFF PASS; there the assembled macro's own check and the model bench's blocks run on the
merged netlists, which took the macro's check from 9.5 to 1.1 minutes. The assembled macro's DRC, LVS and abstract checks, the antenna
check and a tt and ss_hot ac run were repeated after the corner stacks that complete the
abstract's obstructions were added, with the same figures. The imbalance after trim is judged
with the code that the tester chose at 27 C and 1.2 V held at the corner; the ss_hot, ss_cold
and ff_cold samples are one row (imbalance_corners). The model's balance codes are given as
(model, transistors). The noise figure at tt rose from 3.00 to 3.03 dB when the drawn blocks
replaced the estimated wire loads, so the 3.0 dB stretch goal is now missed by 0.03 dB; it
gates nothing.

The p1db bench reads the output 4 to 8 ns after the tone starts, and the iip3 bench 5 to 30 ns
after the tones start, before RFIN's DC level has moved under the signal. A continuous tone
raises RFIN further (by 58 mV at -8 dBm at tt, against 21 mV in the bench's window) and
compresses the macro earlier: held for 1 us and read over its last 8 ns, the tone compresses
the gain by 1 dB at -8.56 dBm at tt and -9.18 dBm at ss_hot. The specification's -20 dBm holds
either way. Two tones held for 1 us and read over their last 100 ns give an intercept of
+7.76 dBm at tt with the bench's tones and +7.57 dBm with tones at 0.99 and 1.01 GHz, at
-25 dBm a tone. At -15 dBm a tone the intercept falls to +3.3 dBm with either pair (+3.29 and
+3.32 dBm), still above the 0 dBm stretch goal. These intercepts hold for the benches' 1 nF
coupling of RFIN and tones 80 and 20 MHz apart. RFIN's second-order product at the tones'
difference frequency flows through the coupling capacitor and mixes back into the third-order
products, so the intercept of close tones falls as the capacitor's impedance at the tones'
spacing grows against 50 ohm: it is lower for closer tones or a smaller coupling capacitor.
These held-tone figures come from the p1db and iip3 decks run
with longer tones on the assembled macro extracted with capacitance only (commit 0ec30c3).

The rows on the baselines after the enables, the rise noise and step 5's noise come from the
test_enable and read_noise benches at each corner (`signoff sim`, the same extracted netlist)
on commit 0ec30c3. The read_noise figures are estimates from .noise at 27 C and 1.2 V with
each corner's process, where the tester reads, so ss_hot and ss_cold give the same. `.ci/run`
on a clean clone of bd39cb4, with an empty HOME and nothing beside the clone, gave the same
figures and passed in 53 min 56 s on 8 cores with every configuration ending SIGNOFF PASS.
The trim bench's 80 mismatch runs took 34 minutes of it, and one detector reading of that
bench took 20 s of CPU on this machine, against the 9 s that doc/design_notes.rst records.

The macro rows run on the C-only extraction. The review of the assembled macro found its RC
netlist about 0.9 dB lower in gain at tt, 0.46 dB of which is the supply wiring, within the
gain row's margin. The core's own rows on its RC extraction hold the code 8 imbalance within
0.35 dB and the phase error within 3 degrees at every corner. The -9 dB S11 aim and the off
current at the hot fast crossing stay open in signoff/pending, which CI prints. The crossing
and mismatch sweeps below ran before the wiring repairs, the power-down mode and the assembly.

## Power-down

EN low turns every current of the macro off, overrides TEST_EN and leaves the trim code on its
pins; doc/datasheet.rst describes the states and doc/design_notes.rst the switches. The
figures below come from the same run, except the crossing, which is the off bench at ff,
85 C and 1.32 V on 8bbf715 as `make off-leakage` runs it.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff, 85 C, 1.32 V |
|---|---|---|---|---|---|
| Off current (uA), limit 1 | 0.063 | 0.079 | 0.002 | 0.116 | 1.16 (open) |
| RFIN with EN low (mV) | 13 | 24 | 0.1 | 7 | 66 |
| S11 with EN low, highest in the band (dB) | -0.10 | -0.09 | -0.09 | -0.11 | -0.12 |
| Supply current under a 0 dBm antenna tone with EN low (uA) | 42 | 24 | 40 | 93 | 65 |
| Wake-up after EN rises (us), limit 2 | 0.74 | 0.94 | 0.98 | 0.60 | |

OUTP and OUTN sit at VDD and the detector outputs within 0.1 mV of 0 V with EN low at every
corner. The startup row includes a 1 ns and a 10 us EN edge with the supply steady, with the
macro's supply current, which needs both loops, at 1.000 of its intended value.

## Crossings

`make crossings` runs the shortest bench of each block once at the crossings of the
specification's ranges, outside CI. Its last run, with the core extracted (capacitance only,
fingers merged) and the DAC of 24 + c units, met every row in 3 min 59 s:

| Crossing | Corner | Core (ac): lowest gain, S11 | Bias and core start-up | Detector gain error |
|---|---|---|---|---|
| slow and cold | ss, -20 C, 1.08 V | 15.63 dB, -8.68 dB | 1.000 | 0.00 dB |
| slow and cold, high supply | ss, -20 C, 1.32 V | 16.23 dB, -9.16 dB | 1.000 | 0.15 dB |
| fast and hot, low supply | ff, 85 C, 1.08 V | 16.25 dB, -8.55 dB | 1.000 | 0.45 dB |
| slow transistors, fast passives | ss, 85 C, 1.08 V, res and cap bcs | 15.96 dB, -8.72 dB | 1.000 | 0.63 dB |
| fast transistors, slow passives | ff, -20 C, 1.32 V, res and cap wcs | 16.14 dB, -9.07 dB | 1.000 | 0.14 dB |

## Longer mismatch sweep

`make mismatch` runs the trim bench with 100 fixed-seed mismatch samples at tt and at ss_hot,
outside CI. Its last run, with the core extracted (capacitance only, fingers merged) and the
DAC of 24 + c units, gave:

| Corner | Imbalance after trim | Imbalance at code 8 | Chosen codes | Rejected |
|---|---|---|---|---|
| tt | 0.07 to 0.36 dB | 0.01 to 1.24 dB | 1 to 11 | none |
| ss_hot | 0.00 to 0.22 dB | 0.00 to 1.23 dB | 1 to 13 | none |

It ran before the CG stage's RFIN landing and gate stack were widened, which moved the C-only
ac figures at tt by less than 0.002 dB. One part in 100 needed code 1 at each corner, so the
bottom of the trim range is the narrower margin. Twenty samples at tt on Magic's per-finger
netlist (`signoff sim signoff/irinc.toml trim --corner tt -D core_extraction=`), whose
mismatch draws differ from the merged netlist's, gave 0.08 to 0.33 dB with codes 3 to 9. The earlier DAC of 16 + 2c units missed the limit in one
sample of 100 at tt on the per-finger netlist (0.52 dB at -20 C and 1.08 V), because its steps
below code 8 were about 0.4 dB; doc/design_notes.rst has the cause.

## Real-number model

model/irinc.sv is a timed real-number SystemVerilog model of the macro for chip simulations,
with the macro's ports (RFIN, TESTIN, the outputs and the supplies as real voltages, TEST_EN,
EN and TRIM3..TRIM0 as logic). It carries each path's gain against trim code as one pole exact
at 1 GHz, the CS gate's settling after a code change, a tanh compression in each path, the
noise figure as input-referred noise from a seeded generator, the test injection and tap
ratios, the detectors' baselines, square-law slopes and time constant, and the power-down
state with the wake-up after EN rises. It runs in Icarus Verilog 13 and in Verilator 5.
doc/datasheet.rst says how to use it and what it leaves out.

Each corner's parameters are a SystemVerilog include of localparam values,
model/parameters/irinc_CORNER.svh, which the model takes at elaboration (`+define+IRINC_PARAMETERS`
selects the corner). `make model-parameters` regenerates the four files from the model bench.
The files in the repository were made by the model bench on commit 7c213c3 with local changes,
with every block extracted from its own layout and the macro from the assembled layout, as
their first lines say.

The model bench (model/bench.tcl, a command bench of signoff/irinc.toml) takes its parameters
from block simulations at each corner: the core with its bias and its real loads for the path
gains, DC levels, noise and compression at every code, a code step for the gate's settling,
EN stepping high under a small 1 GHz tone for the wake-up time, the detectors alone for their
transfer and the attenuator alone for its ratios. It writes the parameter file, builds the
model with Verilator, runs it, and compares it with whole-macro runs on the transistors: the
differential gain at 0.2, 1 and 1.5 GHz at codes 0, 8 and 15, the code of least imbalance at
1 GHz over all 16 codes, and the three detector rises at code 8 in test mode read as the tester
reads them. It also prints the model's main parameters, its NF and P1dB, the wake-up time and
the detectors' settling time, on which the project's own row detector_settling holds the 50 ns
that the tester waits.

model/trim_search.tcl (`make model-trim`, part of `make test`) runs the tester's
procedure, tester/procedure.tcl with its own waits, on the Verilator-built model through the
harness model/harness.sv, with one model build and process per case so that the model's time
runs through the whole test. Its cases (tests/cases/model_trim_cases.tcl) are the tt part,
imbalance of both signs at code 8, balance beyond code 15 and below code 0, a dead detector, no
tone, a fast and a slow baseline drift and a CS gate ten times slower than at tt. Each states the code, or the
rejection step and reason, that it expects. The bench checks each chosen code against the
model's own code of least imbalance, swept with the gate settled for 20 time constants, and
flags every read taken while the CS gain is more than 0.02 dB from its settled value, which the
slow-gate case must show.

Three faults are planted, each a patch that signoff applies to a copy of the project. In
tests/cases/fault_bias_diode_doubled.patch the bias cell's unit diode is drawn at twice the
unit, which halves the CG current and fails s11. In tests/cases/fault_load_via_missing.patch
the Via4 array that ties the load row to the VDD trunk is left out of the layout, so both loads float at their supply end and core_gain fails in
signoff/nc_core.toml. In tests/cases/fault_detector_sink_narrow.patch the detectors' sink is
drawn at a tenth of its width, which moves the model's detector time constant and slows the
detectors' 1% settling to 60 to 95 ns over the corners (fault run of the CI run on 54ae148,
detectors as schematic), so it fails detector_settling.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | Antenna input, 50 ohm. It sits at 0.23 to 0.46 V DC over the process, supply and temperature ranges (doc/datasheet.rst), so the board must AC-couple it. |
| OUTP, OUTN | output | Balanced output to the passive mixer. OUTP (CG side) is in phase with RFIN. |
| TESTIN | input | Test tone from the tester's 50 ohm port. |
| TEST_EN | input | High in test mode: injection switch closed, detectors biased. Static CMOS level. EN low overrides it. |
| EN | input | High for normal operation, low to power the macro down with the trim code held. Static CMOS level. |
| TRIM3..TRIM0 | input | CS current trim, static CMOS levels, 24 + code DAC units. The tester starts at code 8, where the typical extracted core balances. |
| DETP, DETN, DETR | output | Detector DC outputs (OUTP, OUTN and the test-tone tap), valid in test mode. |
| VDD, VSS | supply | 1.08 to 1.32 V. |

## Blocks

| Block | File | Design |
|---|---|---|
| CG stage | cells/cg_stage.spice | M_CG 300 um by 0.2 um, rppd load R_L near 280 ohm, degenerated NMOS sink at the source, gate bias from a 1/20 replica, 11 pF of gate decoupling in eight MIM units |
| CS stage | cells/cs_stage.spice | M_CS 320 um by 0.13 um with an equal cascode, about 4.2 mA at code 8, 10 pF C_C from RFIN in eight MIM units, 10 kohm R_G from the 1/5 replica, three R_L units, 0.3 pF at OUTN to match the OUTP pole, own constant-gm loop of CS-type devices with its start-up |
| Trim DAC | cells/trim_dac.spice | 24 fixed and 8, 4, 2, 1 switched PMOS units (24 + code) into the CS replica, gates from the CS loop, inverters inside |
| Core | cells/nc_core.spice | CG stage, CS stage and trim DAC with their power-down switches, drawn in layout/nc_core.tcl (doc/layout.rst) |
| Bias | cells/bias.spice | Constant-gm cell (1:4 NMOS at 2 um, rppd resistor, cascoded), start-up, 25 uA units on VBP, power-down switches |
| Test attenuator | cells/test_atten.spice | R_INJ of three pairs of 2 kohm rppd units (1.33 kohm), NMOS switch, DC block, 1/11 tap of the same unit for the reference detector, the NAND that lets EN low override TEST_EN |
| Detectors | cells/detectors.spice | Three AC-coupled NMOS source-follower envelope detectors in weak inversion with a hold capacitor and two RC sections, sharing one gate-bias replica and one sink reference, off when TEST_EN or EN is low, with a header on each detector's followers |
| Top | cells/irinc.spice | The macro, with an antenna diode on each pin that reaches only gates |

The CS stage takes its bias from its own constant-gm loop rather than from the global bias.
The loop is built from slices of the CS device at the same length and current density, so the
CS transconductance follows an rppd resistor over temperature as the CG path's gain does, and
a code trimmed at 27 C still holds at -20 and 85 C. The reasons for this and for n = 3 are in
doc/design_notes.rst.

## Layout

Every block is drawn in Magic from the kit's device generators by its own script, and
`layout/irinc.tcl` assembles the macro from them with explicit straps: the core
(`layout/nc_core.tcl`, which places the stage cells of `layout/cg_stage.tcl`,
`layout/cs_stage.tcl` and `layout/trim_dac.tcl`), the bias cell (`layout/bias.tcl`), the test
attenuator (`layout/test_atten.tcl`) and the detectors (`layout/detectors.tcl`). The macro is
544 um by 313.28 um. RFIN, TESTIN and the static inputs leave at the left edge toward the
pads, OUTP, OUTN and the detector outputs at the right edge toward the mixer, and VDD and VSS
are TopMetal1 bars along the top and bottom edges. EN, TEST_EN and the trim pins, which reach
only gates, each have an antenna diode beside the pin. `make layout` writes every block's GDS
and the macro's (`build/gds/`) and the macro's LEF abstract (`build/lef/irinc.lef`, Magic's
own `lef write`). The floorplan, the pin map, the matching and the metal widths are in
doc/layout.rst. The pictures below are made from the GDS by `make layout-plot`
(layout/plot.py): the macro, and the core alone.

![Macro layout](doc/irinc_layout.png)

![Core layout](doc/nc_core_layout.png)

Magic writes every finger of a drawn transistor as its own instance. `make extract` takes
Magic's extraction of the assembled macro and of each block (capacitance only, matched to the
schematic by `signoff extract`) and writes the fingers that share their nets and geometry as
one instance with m (layout/merge_parallel.tcl). signoff/irinc.toml simulates every macro row
with the macro's merged netlist, so the wiring between the blocks is in every figure, and the
model bench characterises the blocks on their own merged netlists. Without
mismatch a detector reading at tt agreed with the per-finger netlist to 0.003% when only the
core was drawn, and the trim bench ran about three times faster. The kit draws one length and
width offset for each instance, so the merged netlist has the schematic's mismatch, which is
wider than that of the per-finger netlist (see doc/design_notes.rst). `signoff sim
signoff/irinc.toml BENCH -D macro_extraction=` simulates Magic's per-finger netlist instead.

| Configuration | Kind | Checks |
|---|---|---|
| signoff/irinc.toml | models | every row of the specification on the assembled macro's extraction, and the model |
| signoff/irinc_macro.toml | analog | DRC, LVS and the LEF abstract of the assembled macro, and its gain at 1 GHz from a supply ramp at every corner |
| signoff/nc_core.toml | analog | DRC and LVS of the core, its gain, balance and phase on its own extraction with resistance |
| signoff/bias.toml | analog | DRC and LVS of the bias cell, its unit current against the schematic's at every corner, with resistance |
| signoff/test_atten.toml | analog | DRC and LVS of the test attenuator, its injection ratio at 1 GHz against the schematic's at every corner, with resistance |
| signoff/detectors.toml | analog | DRC and LVS of the detectors, the match of their three rises at every corner, with resistance |

signoff checks no antennas, so `make antenna` runs the kit's antenna deck on the macro's GDS
(`run_drc.py --antenna_only`) and fails on any violation or on a report that it can't read.

## Trim and test procedure

In test mode the tester drives 0 dBm available at 1 GHz into TESTIN while RFIN is terminated
in 50 ohm. R_INJ puts about -30 dBm onto RFIN. tester/trim.tcl runs this procedure against
ngspice as the tester would:

1. Set EN and TEST_EN high and code 8 with the tone off, wait 5 us, and average DETP, DETN
   and DETR over 50 us each as baselines.
2. Turn the tone on, wait 50 ns and average the three detectors over 10 us for their rises at
   code 8. Reject the part if any rise lies outside 3 dB of its typical value.
3. Find the code by successive approximation from the MSB, comparing the OUTP and OUTN
   rises, and check the neighbours of the result. Wait 1 us after every code change, because
   the CS gate settles through R_G and C_C.
4. Read the rises again at the chosen code. Reject the part if the residual imbalance
   exceeds 0.4 dB, or if the code is 0 or 15 and the imbalance still points outward.
5. Estimate the gain as the injection ratio times the square root of the output rises over
   the tap rise, so that the detector slope cancels, turn the tone off, wait 100 ns and read
   the baselines again over 50 us. Reject the part if a baseline has drifted by more than 10%
   of its typical rise.

The reads are long because of the detectors' own noise, mostly flicker noise common to the
three, which a transient simulation does not carry. ngspice's devices are silent, so
tester/trim.tcl simulates each read as the mean of ten periods of the tone after the tone wait,
and the read_noise bench estimates the noise of the full-length reads from .noise (results
above).

The typical rises and injection ratio are in tester/typical.tcl, which `make
tester-constants` generates at tt. doc/datasheet.rst gives the procedure in full, with each
wait, the rejection rules, the test time and the reading of the gain estimate.

## Building and testing

You need ngspice (45), Tcl 8.6, make, Magic, Netgen, Verilator (5), Icarus Verilog (13), KLayout with its Python
module (in `$PYTHON_EXE`, by default /opt/eda/bin/python3), the IHP SG13G2 kit under PDK_ROOT,
gnuplot for `make datasheet-plots` only, and the
sign-off command `signoff`, which is not part of this repository. `signoff` runs the benches at every
corner and holds each figure to the specification. Only a last line of SIGNOFF PASS means
signed off; SIGNOFF OPEN means that everything that fails is on the pending list.

| Command | What it does |
|---|---|
| `make` | Draws and extracts the macro, runs the main benches at tt on the assembled macro's extraction and prints a table of their figures; it fails when a bench gives no figure |
| `make -j4 --output-sync=target test` | Unit tests of the tester code, the model and its fits and the benches' measurements, the model's trim search in Verilator and the model's tests in Icarus and Verilator, the layout, the antenna check and the extraction, then `signoff run` on every configuration in signoff/ side by side, and the off current at the hot fast crossing (the CI command; `make test` does the same one target at a time) |
| `make layout` | Draws every block and the assembled macro into build/gds/, and writes the macro's abstract to build/lef/irinc.lef |
| `make antenna` | Runs the kit's antenna deck on the macro's GDS and fails on any violation (run by `make test`) |
| `make extract` | Extracts the macro and each block with Magic through `signoff extract` and merges the fingers of each device (build/extracted/CELL_merged.spice) |
| `make layout-plot` | Redraws doc/irinc_layout.png and doc/nc_core_layout.png from the layout |
| `make noise-share` | CG device's share of output noise at tt, with the core as schematic |
| `make iip3` | Two-tone intercept at tt |
| `make crossings` | Shortest bench of each block at the crossings of the specification's ranges |
| `make mismatch` | Trim bench with 100 mismatch samples at tt and ss_hot |
| `make macro-rc` | ac bench at tt with the macro extracted with resistance (Magic, per finger) |
| `make core-currents` | Branch currents of the core's schematic at ff, 85 C, 1.32 V and code 15, for the metal widths in doc/layout.rst |
| `make tester-constants` | Regenerates tester/typical.tcl |
| `make model-trim` | Tester's trim search on the Verilator-built model, self-checking |
| `make model-parameters` | Regenerates model/parameters/irinc_*.svh from the model bench at the four corners, two at a time, with the core extracted |
| `make off-leakage` | Off bench at ff, 85 C and 1.32 V, the crossing where leakage is highest (run by `make test`; prints the figure and fails only when there is none) |
| `make datasheet-plots` | Redraws doc/plots/*.png from the last `signoff run` (needs gnuplot, with `LABEL="..."` naming the run) |

To run one bench at one corner while designing, use `signoff sim signoff/irinc.toml BENCH
--corner tt`. signoff/irinc.toml simulates the assembled macro extracted from its layout
(capacitance only); add `--schematic` to simulate the schematics instead. The block
configurations (kind analog) check each drawn block alone: DRC, LVS, the extraction with
resistance and capacitance, and one row on that block.

| Bench | Deck or command | Figures |
|---|---|---|
| ac | benches/ac.sp | gain_min_db, s11_max_db, trim code, code 8 imbalance, balun phase error, conductance and capacitance of the RFIN pin without the pad |
| noise | benches/noise.sp | nf_max_db, nf at 0.2, 1 and 1.5 GHz |
| noise_share | benches/noise_share.sp | CG device's share of output noise, with the core as schematic (no row) |
| p1db | benches/p1db.sp | ip1db_dbm |
| power | benches/power.sp | power_mw |
| iip3 | benches/iip3.sp | iip3_dbm |
| whole | benches/whole.sp | gain_db of the whole macro from a supply ramp |
| startup | benches/startup.sp | current_ratio of the macro's supply current, which needs both constant-gm loops, after fast and slow supply ramps with EN tied to VDD, and after fast and slow EN edges with the supply steady |
| off | benches/off.sp | off_current_ua 4 ms after EN falls (TEST_EN high, trim code changed and a test tone while off), the off levels of RFIN, the outputs and the detectors, the test tone reaching RFIN, the current under a 0 dBm antenna tone, S11 with EN low, test-mode power |
| wakeup | benches/wakeup.sp | wake_time_us after EN rises until the gain at 1 GHz stays within 0.5 dB of the small-signal gain |
| test_enable | benches/test_enable.sp | baseline_settling_us of the three detector baselines after EN and TEST_EN rise together at code 8, to 0.1% of each rise |
| settling | benches/settling.sp | code_step_settling_ns of the imbalance that the tester reads after a code step from 0 to 15, tone_fall_settling_ns of the detectors, the residual at the tester's 100 ns baseline read |
| outputs | benches/outputs.sp | output DC levels and offsets at codes 0, 8 and 15, output impedances, gain from VDD to the differential output from 1 MHz to 1 GHz |
| trim | tester/trim.tcl trim | imbalance_db from the output amplitudes with the code held at the temperature and supply extremes, imbalance_untrimmed_db |
| detector | tester/trim.tcl detector | gain_error_db of the detector estimate |
| read_noise | tester/trim.tcl noise | estimates from .noise of the detectors in test mode at the chosen code, with the procedure's read lengths and spacings: rise_noise_steps (DETP less DETN noise in a rise over one code step) and baseline_reject_pct (good parts that step 5 rejects on noise), with the test time |
| detector_match | benches/detector_match.sp | mismatch_pct of the three detectors |
| core | benches/core.sp, in signoff/nc_core.toml | gain_db of the drawn core alone at code 8, between the bias cell and the mixer load |
| bias_current | benches/bias_current.sp, in signoff/bias.toml | iu_error_pct of the bias cell's unit current into one vbp copy against the schematic's at the corner |
| injection | benches/injection.sp, in signoff/test_atten.toml | ratio of RFIN over TAP at 1 GHz in test mode and ratio_error_pct against the schematic's at the corner, the capacitance that the block adds to RFIN in normal mode |
| detector_rise | benches/detector_rise.sp, in signoff/detectors.toml | the three detectors' rises for one tone and their mismatch_pct, without mismatch |
| model | model/bench.tcl | gain_error_db of the model against the macro at 1 GHz, gain_error_band_db at 0.2, 1 and 1.5 GHz, balance_code_error, detector_rise_error_pct, wake_time_us, the model's parameters, NF and P1dB, detector_settling_ns |

The benches of the whole macro (ac, noise, p1db, power, iip3 and whole) share the trim search
in benches/trim_search.ctl and the check of the stage currents in benches/stage_currents.ctl,
which each deck sources as `$ROOT/benches/...`. signoff replaces $ROOT with the project's root,
and so does the bench test. The current check prints cg_current_ma and cs_current_ma at the held
code, so you can see a wrong operating point before it reaches the analyses. The nodesets in
benches/operating_point.spice lead the operating point to the intended state.

## Documents

- doc/datasheet.rst: the user guide, with the results and electrical characteristics at each
  corner, power-down, integration, the typical curves, the trim and test procedure, the use of
  the model and the open items.
- doc/design_review.rst: the review of the plan, with each failing case, its fix and the
  test that covers it.
- doc/design_notes.rst: each design failure met, with its cause and fix, and the cost of the
  simulations.
- doc/layout.rst: the assembled macro and every drawn block, with the floorplan, the pins,
  the matching and the metal widths.
