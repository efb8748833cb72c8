Design review
=============

The plan of Irinc was reviewed before design work by reviewers who had no part in it and
worked concrete failing cases through it by hand. A second review of the plan added cases
S1 to S3. The table keeps each case that held, its severity, the fix, and the test or run
that covers it. Figures quoted for a fix come from the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a plain 2 pF coupling capacitor and no cascode, the CS path ran 3.5 to 6 dB below
       the CG path at code 8 (no body effect in M_CS, Miller capacitance against C_C), beyond
       the reach of the trim.
     - high
     - Cascoded CS stage, C_C near 10 pF, M_CS sized so that code 8 balances at typical.
     - ac bench prints the balancing code and the code 8 imbalance at every corner; trim
       bench row imbalance_untrimmed.
   * - R2
     - A 300 ohm bias resistor at RFIN took part of the match, so balance and cancellation
       needed different CS gains and 29% of the CG noise voltage stayed.
     - high
     - The CG source is fed by a degenerated NMOS sink of high output impedance, so the CG
       alone sets the match.
     - noise bench prints the CG device's share of output noise at 0.2, 1 and 1.5 GHz.
   * - R3
     - At ss, 1.08 V and 85 C the constant-gm bias raised the currents, the loads dropped
       too much and M_CG left saturation on signal peaks. At -20 C the CG gate bias starved
       its PMOS feed.
     - high
     - Load drop near 0.28 V at 27 C, CG at L of 0.2 um or more, CS at gm/Id of 15 or more,
       gate bias checked at both temperatures.
     - p1db row at every corner; the crossing runs.
   * - R4
     - The gain estimate from two output detectors missed 1 dB at ss_hot (detector slope over
       temperature, test tone 5 dB too strong, injection ratio drift, all in one direction).
     - high
     - A third matched detector on a tap of the test tone so that the slope cancels in a
       ratio, R_INJ near 1.5 kohm for -30 dBm at RFIN, RFIN terminated in 50 ohm in test.
     - detector row at every corner.
   * - R5
     - The tester's search had no validity checks: a dead detector, a missing tone or a part
       that balances beyond code 15 all passed.
     - high
     - Rise windows of 3 dB around typical, residual read again at the chosen code, reject
       at an end code that still points outward, baselines read again at the end.
     - tests of the tester procedure: dead detector, no tone, balance beyond either end,
       baseline drift.
   * - R6
     - A read 50 ns after a code step saw 29% of the CS gate's settling, so the search could
       end 2 to 4 LSB off.
     - medium
     - R_G near 10 kohm, a 1 us wait for each step in the test procedure, and a fresh
       operating point for each code in simulation.
     - trim bench (fresh operating point per read); the test procedure in the README.
   * - R7
     - The input carried 1.0 to 1.5 pF, not 0.5 pF, which left S11 near -9 dB at 1.5 GHz.
     - medium
     - Cascode removes the Miller term; input capacitance budgeted at 1.0 pF.
     - s11 row at every corner.
   * - R8
     - The noise budget used the wrong source conductance and left out the residual CG noise
       from the input capacitance; recomputed, NF reached 3.55 to 3.95 dB at ss_hot.
     - medium
     - Budget redone with the CG alone at 20 mS, n = 5 and the residual term.
     - nf row at every corner; nf_typical stretch row.
   * - R9
     - The CPU time of the trim search was not known and could exceed the CI budget.
     - medium
     - One transient of the whole macro timed first; one ngspice run per read with a fresh
       operating point; longer sweeps as make targets.
     - the time of one transient in the design notes; the time of one CI run.
   * - S1
     - The trimmed imbalance was computed from the same detectors that steer the trim, so a
       detector whose slope is 15% high hides a real 0.6 dB imbalance.
     - high
     - The tester still chooses the code from the detectors, but the trim bench computes
       imbalance_db and imbalance_untrimmed_db from the 1 GHz amplitudes at OUTP and OUTN in
       normal mode.
     - trim bench (tester/trim.tcl, output amplitudes from an AC analysis with TEST_EN low);
       tests of tester/measure.tcl.
   * - S2
     - The benches searched for a new code at each corner, so a part trimmed once at room
       temperature and then heated was never judged.
     - high
     - Every bench searches at 27 C and 1.2 V with the corner's process and mismatch, then
       holds the code at the corner's temperature and supply. At tt the trim bench also
       judges the held code at -20 and 85 C with 1.08 and 1.32 V.
     - ac, noise, p1db, power, whole and trim benches; the imbalance_corners row holds the
       trimmed code with mismatch at ss_hot, ss_cold and ff_cold.
   * - S3
     - The noise figure's source temperature followed the circuit, so at 85 C a 4.1 dB part
       read 3.5 dB.
     - high
     - The source resistor is noiseless in the noise bench and its noise at 290 K is added
       in the figure, at every corner. A resistor's own temp parameter was tried first and
       gave 317 K rather than 290 K in ngspice 45 (see the design notes).
     - noise bench.

Review of the CS stage change
-----------------------------

The CS stage was changed after the first schematic runs (n = 3, its own constant-gm loop of
CS-type devices feeding the trim DAC and the cascode gate). The change was reviewed in the
same way, by working concrete cases through the new schematics at the worst corners. C1 to C3
are the faults that it showed. The loop's start-up under both ramps, its stability (no
peaking of the impedance at its gate node, and no ringing after kicks, supply steps and code
steps), code-step settling within 1 us, and the headroom of M_CS, its cascode, the replica and
the DAC units held at every corner that was run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss, 4 of 100 mismatch samples still had OUTN low at code 15, because 24 + c units
       moved the CS gain only +0.93 dB above code 8; one held 0.54 dB at -20 C and 1.32 V.
       The CS loop's small NMOS pair also spread the untrimmed balance by 0.42 dB (sigma).
     - high
     - Loop devices at four times the area; DAC of 16 + 2c units, so code 15 reaches +1.3 to
       +1.7 dB at ss. On the extracted core the DAC went back to 24 + c units for finer steps,
       with 100 samples at tt and ss_hot inside its range (design notes).
     - imbalance_corners row (trim bench with 20 samples at ss_hot, ss_cold and ff_cold);
       ``make mismatch``.
   * - C2
     - The bottom plates of the 20 pF C_C (about 0.17 pF) were missing from the schematic's
       estimate on the CS gate; counted, S11 at ss_hot fell to -8.11 dB.
     - medium
     - C_C of 10 pF, plates in the wire estimate, M_CS 320 um to keep code 8 balanced.
     - s11 row at every corner; the drawn core's extracted run, once it exists.
   * - C3
     - The trim DAC comment gave a 35 mV switch drop; the switch drops 68 mV at tt and
       104 mV at ss_cold, with headroom still held.
     - low
     - Comment corrected.
     - none needed

Review of the landed macro
--------------------------

The landed schematic was read again, netlist by netlist, with probe decks at the trimmed code.
V1 to V5 are the faults that it showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The input is under-matched as well as capacitive: Re(Y_in) at the pin was 16.4, 17.3
       and 18.2 mS at 0.2, 1 and 1.5 GHz at tt and 14.1 to 16.3 mS at ss_hot, against 20 mS,
       so S11 at ss_hot had only 0.41 dB of margin before the core was drawn.
     - high
     - Not mended. M_CG at 240 um and 1.2 mA, other lengths and currents, and a smaller C_C were
       tried (design notes, input match). The best of them reached -8.56 dB at ss_hot but
       raised the trim residual to 0.43 to 0.48 dB of the 0.5 dB limit, so the landed sizes
       stay. The drawn core was kept free of metal under C_C and RFIN. The aim of -9 dB at
       every corner on the extracted core is not met (-8.26 dB at ss_hot). Meeting it needs
       the CG output conductance taken out of the match, for example a lower R_L with a new
       load ratio.
     - s11 row at every corner on the extracted core; the ac bench prints Re(Y_in) and the
       pin capacitance at 0.2, 1 and 1.5 GHz.
   * - V2
     - The DC sink M_SK sits in triode at every corner, so its output resistance is about
       0.88 kohm against the planned 2 kohm and it takes about 6% of the match.
     - medium
     - Kept, with its cost measured: a saturated sink with its own replica was tried and lost
       the 1.1 mS that the triode channel adds to the match, so S11 at ss_hot fell from
       -8.41 to -8.25 dB (schematic).
     - design notes (DC sink); s11 row at every corner.
   * - V3
     - Every operating point converged only by source stepping after gmin stepping failed,
       so a wrong state would have passed silently into the AC and noise analyses.
     - medium
     - Node sets that follow the supply on the bias loops and the core's own nets, and every
       macro deck prints the CG and CS currents from the load drops.
     - benches/operating_point.spice and benches/stage_currents.ctl in the ac, noise, p1db,
       power, iip3 and whole benches; their bench tests.
   * - V4
     - The trim search was copied into six decks, so a change of the search had to be made
       six times.
     - medium
     - One control script, benches/trim_search.ctl, that every macro deck runs.
     - bench tests: each deck sources it and a stand-in balancing at a known code.
   * - V5
     - Balun phase was measured nowhere, and the 0.3 pF at OUTN matched the output poles at
       tt only.
     - medium
     - The ac bench prints the phase error over the band and at 0.2, 1 and 1.5 GHz. The drawn
       outputs carry 68 fF (OUTP) and 137 fF (OUTN) of wiring, not equal, because the phase
       depends on each node's sensitivity rather than on equal capacitance (F3). The worst
       phase error on the extracted core is 4.33 degrees at ss_hot (signoff run, C only).
     - ac bench (reported, no row).

Review of the floorplan
-----------------------

The floorplan of the core was given, with the specification and the architecture, to a
reviewer who had no part in it, to break it by working cases through it with numbers. F1 to
F7 are the faults that it showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - 1.7 ohm in the M_CS and replica sources moved the balance from code 9 to 12, about
       0.43 dB an ohm, and a C-only extraction cannot show it.
     - high
     - Via arrays on every M_CS column and bar, a TopMetal1 return for the CS current, the
       loop resistor beside the loop pair with nr on 2 um of Metal5, and the CG source and gate
       bars strapped. The core's own configuration extracts resistance as well. With
       resistance the core still balances about three codes lower than without (code 4
       against 7 at tt), so the macro rows, which run on the C-only extraction to keep the
       trim bench inside the CI time, carry that difference (design notes).
     - core_gain row on the RC extraction; the RC run of the ac bench in the design notes.
   * - F2
     - At ff_cold and code 15 the CS current reaches 6.8 mA (8 mA at ff, 85 C and 1.32 V),
       above the 6 mA that 3 um straps and 16 vias carry, and the loads draw up to 10 mA.
     - high
     - OUTN on 5 um of Metal5, loads fed from 5 um of Metal4, 6 um supply trunks, via arrays
       at every joint of the CS and load paths.
     - layout review of the drawn core (doc/layout.rst, metal widths).
   * - F3
     - The proposed 240 um M_CG broke the 5 degree phase budget (8.35 degrees at 1.5 GHz),
       and equal wiring on OUTP and OUTN is not the right rule (-0.06 degree a fF on OUTP,
       +0.036 on OUTN).
     - medium
     - The landed M_CG stays, and the phase is judged on the extracted netlist.
     - ac bench phase error on the extracted core.
   * - F4
     - The -9 dB aim for S11 cannot be met by layout alone: with no wiring S11 at ss_hot is
       -8.96 dB, and the floorplan's estimates of the RFIN strip and the C_C plates were low
       (4 fF and 69 fF by the kit's coefficients).
     - medium
     - No metal under C_C or RFIN. The aim stays unmet (V1).
     - s11 row on the extracted core.
   * - F5
     - The loop's reference returns shared the VSS rail with the stage current: each mV
       between MN1's source and the loop resistor's foot moves the CS gain by 0.094 dB.
     - medium
     - The loop resistor sits beside the loop pair with its own Metal5 and via arrays, and
       the CS current returns on TopMetal1. An RC extraction before the fix gave 19% less
       core current.
     - core_gain row on the RC extraction.
   * - F6
     - The landed C_CG of 85 um by 85 um broke the MIM area rule (MIM.g).
     - low
     - Every MIM is at most 30 um a side, repeated.
     - drc check of the core.
   * - F7
     - The load arrangement was described two ways.
     - low
     - One row: dummy, R_L, three units of R_L/3, dummy.
     - doc/layout.rst.

Review of the drawn core's wiring
---------------------------------

The drawn core was measured on its RC extraction with probe decks that scaled the resistors
of one group of nets at a time. W1 to W6 are the faults that it showed, N1 and N2 those met by
a new user on a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The CS gate was fed through 17.4 ohm, which made 6.3 degrees of phase error and
       uncancelled noise (NF 3.90 dB on the RC core at tt).
     - high
     - M_CS in two-finger units with strapped gate lines, 1.1 ohm from the C_C plates.
     - core_phase row on the RC extraction; the core bench prints the NF (core_nf).
   * - W2
     - RFIN reached M_CG through 2.74 ohm, its drains reached R_L through 22 ohm, and the
       output ports were unequal.
     - high
     - RFIN fed along the whole bar (0.52 ohm), OUTP on TopMetal2 into both R_L halves
       (3.3 ohm), port resistances near 0.6 and 0.9% of their loads.
     - core_imbalance row on the RC extraction; ``make macro-rc``.
   * - W3
     - The cascode gates reached C_VC through 89 ohm.
     - medium
     - Wide vcas strap with via arrays, C_VC under the cascode row (0.7 ohm).
     - core_phase row.
   * - W4
     - idac, the CS loop's ground, the OUTN collector and the load heads exceeded the kit's
       current limits.
     - high
     - Every path over 0.3 mA sized for its current at ff, 85 C, 1.32 V and code 15.
     - ``make core-currents``; the table in doc/layout.rst.
   * - W5
     - M_CS and its replica had unequal edge fingers, the CG replica sat at one end, and R_L
       sat two pitches from the R_L/3 centroid.
     - medium
     - M_CS and replica as equal two-finger units, CG replica split to both ends, R_L as two
       parallel halves about the R_L/3 units.
     - trim bench with mismatch; doc/layout.rst gives the estimated cost.
   * - W6
     - vbpcs and idac were unlabelled, so node sets could not reach the extracted core.
     - medium
     - Both labelled on their Metal4 risers; the core bench sets them.
     - core bench under the planted layout fault.
   * - N1
     - ``make`` on a fresh clone printed an empty table and exited 0.
     - high
     - ``make`` builds the layout and extraction and fails on a bench with no figure.
     - ``make`` on a fresh clone (1 min 20 s, every figure printed).
   * - N2
     - The table said schematic for a run on the extracted core.
     - low
     - Table labelled with its view; the README explains signoff's wording.
     - README, building and testing.

Review of the power-down mode
-----------------------------

The plan of the power-down mode (doc/design_notes.rst, power-down mode) was reviewed with the
specification and the architecture by a reviewer who had no part in it. The reviewer worked
each case on the schematic of the first cut (RFIN held hard at 0 V) in plain ngspice decks:
EN toggled in test mode, EN rising before, during and after a 100 us supply ramp, EN low with
the test tone or a 0 and +5 dBm antenna tone, leakage at the hot corners, and EN edges of
1 ns, 1 us and 10 us, glitches of 10 ns and re-enables after 100 ns and 1 us at the slow and
fast corners. Both loops started in every case, nothing stuck, EN overrode TEST_EN, and no
path from EN reached the trim. The cases that failed:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A 0 dBm antenna tone with EN low swung RFIN below VSS, turned M_CG and the CS cascode on
       over the negative peaks and drew 97.5 uA from VDD at tt (206 uA at +5 dBm), with a
       25 mV tone at the outputs.
     - medium
     - Not removed, because a header switch in the loads costs gain and the loads' balance.
       The weak RFIN hold halves it (49 uA at tt on the extracted core). The current is
       reported and the datasheet states it.
     - off bench, reported row off_antenna_current.
   * - P2
     - The off current read a few us after EN fell was up to 2.7 times low, because RFIN was
       still falling through its hold from the board's 1 nF.
     - low
     - The off bench reads 3.9 to 4 ms after EN falls and refuses a reading that moved by more
       than 5% over the last millisecond.
     - off_current row; bench test of the off bench.
   * - P3
     - The plan put the leakage at ff, 85 C and 1.32 V at 2.9 uA for M_CG alone, where the
       total was 3.7 uA (detector followers 0.44 uA, CS stack 0.25 uA and gate leakage).
     - low
     - Plan corrected; the weak RFIN hold and the detectors' follower headers took the total
       to about 1.2 uA. The crossing stays in signoff/pending.
     - ``make off-leakage``, printed by every CI run.
   * - P4
     - The plan's wake-up of about 0.2 us was wrong: the CS loop's start-up overdrives idac,
       the CS stage draws twice its current and the gain needs about 1 us to settle.
     - low
     - Plan corrected with the mechanism; the 2 us limit holds with margin.
     - wakeup row at every corner.

Review of the model and the datasheet
-------------------------------------

The model and the datasheet were reviewed as a chip team would use them, in a copy of the
project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model could not go into a chip simulation. Icarus 13 rejected it, a trim pin at X
       or Z gave a NaN that stayed after a valid code arrived (Verilator read code 0
       silently), it had no supplies and a TRIM bus against the macro's TRIM3..TRIM0, and only
       a tt parameter file shipped, without its source run. Half of the model was a parser.
     - high
     - The model bench writes each corner's parameters as a SystemVerilog include that the
       model takes at elaboration, and the four files are committed with their generator, run
       and view (``make model-parameters``). The parser is gone. The ports carry the macro's
       names with EN, VDD and VSS. An X or Z on a control pin raises an error and holds the
       last valid state.
     - ``tests/model/test_simulators.tcl`` runs one testbench in Icarus and in Verilator
       (gain at codes 0, 8 and 15, X and Z in Icarus, EN, a missing supply, wake-up, missing
       and garbled files).
   * - M2
     - The model_gain row passed nearly by construction at 1 GHz, and the model's balance code
       was held by nothing.
     - medium
     - Project rows on the model bench: the gain error at 0.2, 1 and 1.5 GHz at codes 0, 8
       and 15 (at most 0.5 dB), the balance code within one of the transistors', and the
       detector rises at code 8 within 10% of the transistors'.
     - rows model_gain_band, model_balance and model_detector_rise at every corner.
   * - M3
     - The trim-search bench took its reference with the tester's own 1 us wait, so a CS gate
       ten times slower passed, and a rejection case accepted any reason of the right step.
       No transistor run simulated a code change or the tone's fall.
     - medium
     - The reference comes from the model settled for 20 gate time constants, reads taken
       before the gate settles are flagged, a slow-gate case is caught, and rejections match
       on step and reason. The tester's waits live in ``tester/procedure.tcl``. The settling
       bench times a code step from 0 to 15 and the tone's fall on the transistors. It showed
       the detectors' shared bias holding them 1% off their baselines for up to 73 ns after
       the tone stops, so the tester now waits 100 ns there instead of 50 ns.
     - ``make model-trim`` (slow_gate case); rows code_step_settling and
       tone_fall_settling at every corner.
   * - M4
     - The datasheet gave no output DC levels, output impedances, input admittance, supply
       rejection, test-mode power, pad and ESD assumptions or drawn blocks. The phase plot had
       no budget line, and the detector plot was labelled as the extracted core although it
       is the schematic detector block.
     - medium
     - An electrical characteristics table from the outputs, ac, off and wake-up benches of a
       named sign-off run, an integration section, the phase budget line and the detector
       plot's view in its title.
     - reported rows output_offset, output_impedance_p and _n, supply_rejection, test_power,
       off_s11 and off_antenna_current at every corner.
   * - M5
     - The open items were missing from the datasheet, and its test times were put down to
       the CI run although they came from the stale tt parameter file.
     - low
     - An open-items section, and each figure names its run and view.
     - the datasheet's sources; ``signoff/pending``.

Review of the assembled macro
-----------------------------

The assembled macro was reviewed on its C-only and RC extractions by working cases through
the floorplan, the pin map and the matching: coupling from TESTIN and the outputs into RFIN,
the supply drop at the highest current, the detectors' match, and what a chip integrator
would meet in the pins and the abstract. The review ran on the first assembly, before the
tester constants and the model parameters were regenerated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The tester's benches stopped at their first read on the assembled macro: the
       operating-point guide names the bias cell's and the core's inner nets as the schematic
       does, ngspice found no such node in the flat extraction and stopped on a node-set
       syntax error, and the imbalance and detector rows were not measured.
     - high
     - The command benches write the guide with the flat extraction's names when the macro
       instantiates no block (``ngspice::operating_point``), as signoff does in its own decks.
     - ``tests/tester/test_operating_point.tcl``; rows imbalance, imbalance_corners and
       detector_gain at every corner.
   * - A2
     - The detector gain estimate missed the 1 dB row at ff_cold (1.19 dB; 0.97 dB at tt)
       with the tester's constants of the schematic blocks. The tap runs about 400 um under
       the core with 56 fF to VSS on the divider's 0.9 kohm, so the tap falls 0.87 dB at
       1 GHz and the injection ratio rises from 0.204 to 0.225.
     - high
     - The tester constants were regenerated on the assembled macro (``make
       tester-constants``: ratio 0.2253), which brings the error to 0.08, 0.20, 0.03 and
       0.30 dB. Moving the divider beside the detectors would shorten the 0.9 kohm node; it
       was not done, because the row is met with 0.7 dB to spare.
     - row detector_gain at every corner.
   * - A3
     - In normal mode TESTIN reaches RFIN 56 dB below the antenna path at 1 GHz (53 dB at
       1.5 GHz), mostly through 4.9 fF across the open switch, where the switch-side plate
       runs over the switch's drain columns. Match and noise are unaffected (NF +0.002 dB).
     - medium
     - Not changed. The datasheet asks for TESTIN terminated and quiet in normal mode and gives
       the isolation. A shunt switch from the inject node to VSS and the plate moved off the
       columns would raise it.
     - none beyond the reviewer's run.
   * - A4
     - The abstract left TopMetal2 open above y = 179 um and every layer open in strips at
       the edges, so a chip route over the outputs coupled 18 fF to OUTP and 7 fF to RFIN.
     - medium
     - Every metal is stacked at the four corners of the outline on the supply bars, so
       Magic's obstruction of each layer spans the whole outline, leaving only the pins.
     - lef check of ``signoff/irinc_macro.toml``.
   * - A5
     - At ff, 85 C, 1.32 V and code 15 (10.5 mA) the supply drops 22 mV on VDD and 18 mV on
       VSS inside the core from the bars' single port points, and the TopVia1 array under the
       VDD strap carries 0.34 mA a cut, 85% of the 0.4 mA used for it. On the RC extraction
       the supply wiring costs 0.46 dB of gain at tt, and the C-only rows read about 0.9 dB
       above the RC netlist.
     - low
     - The cut count in the layout notes is corrected (28). The gain row keeps more than
       3.8 dB of margin on the RC netlist.
     - ``make macro-rc``.
   * - A6
     - Output to input coupling and the detectors' match were worked through and showed no
       fault: OUTP to RFIN is 38.10 fF in the macro against 38.05 fF in the core alone, and
       the imbalance at the three detector gates follows the outputs within 0.01 dB, so the
       trim is not biased.
     - none
     - None needed.
     - ac bench; trim bench.
   * - T1
     - The 10 ns reads carried over a code step of noise, and step 5 could reject a
       third of good parts.
     - high
     - 10 us reads, 50 us baselines after a 5 us wait.
     - read_noise and test_enable benches.
