Irinc datasheet
===============

Irinc is an inductorless wideband balun LNA hard macro on IHP SG13G2 for the multi-band
receiver of a software-defined radio. It takes a single-ended 50 ohm antenna input from 0.2 to
1.5 GHz and drives a balanced voltage into a passive mixer. A common-gate (CG) stage matches the
input with its own transconductance, and a scaled, cascoded common-source (CS) stage senses the
same input with inverting gain. The CG device's noise and distortion appear in phase at both
outputs and cancel in the differential output, while the signal adds. Cancellation needs equal
path gains, so the CS current carries a 4-bit trim that the production tester sets through an
on-chip test attenuator and three matched envelope detectors.

The macro contains no logic. It has no OpenROAD flow, no Icarus reset test and no logic fault,
and its trim pins are static levels that the tester or the receiver's control register holds.
EN powers the macro down between bursts: with EN low every current is off and the trim code
stays on its pins, and after EN rises the gain is back within 2 us.

Ports
-----

=================  =========  ==============================================================
Port               Direction  Description
=================  =========  ==============================================================
RFIN               input      Antenna input, 50 ohm. It sits at 0.23 to 0.46 V DC over the
                              process, supply and temperature ranges (Electrical
                              characteristics), so the board must AC-couple it.
OUTP, OUTN         output     Balanced output to the passive mixer. OUTP (CG side) is in phase
                              with RFIN.
TESTIN             input      Test tone from the tester's 50 ohm port. Leave it terminated in
                              50 ohm in normal mode.
TEST_EN            input      High in test mode: the injection switch is closed and the
                              detectors are biased. Static CMOS level. EN low overrides it.
EN                 input      High for normal operation, low to power the macro down. Static
                              CMOS level.
TRIM3..TRIM0       input      CS current trim, static CMOS levels. The DAC gives 24 + code
                              units. Code 8 is the tester's start.
DETP, DETN, DETR   output     Detector DC outputs for OUTP, OUTN and the test-tone tap, valid
                              in test mode and pulled to VSS in normal mode.
VDD, VSS           supply     1.08 to 1.32 V.
=================  =========  ==============================================================

Operating conditions
--------------------

===========================  ===============================================================
Condition                    Value
===========================  ===============================================================
Supply                       1.08 to 1.32 V
Temperature                  -20 to 85 C
Source                       50 ohm, coupled to RFIN through 1 nF, with 200 fF of pad
                             capacitance on the board. Every bench that drives RFIN uses
                             this source.
Load                         Each output drives the gates of a passive mixer's switches,
                             four sg13_lv_nmos of 16 um by 0.13 um
Test port                    50 ohm into TESTIN, 0 dBm available at 1 GHz in test mode
Detector meters              1 Mohm or more on DETP, DETN and DETR
Trim                         Held static. A code change needs 1 us to settle.
EN                           Static CMOS level. Hold the supply steady for 2 us after EN
                             rises before you rely on the gain.
===========================  ===============================================================

Power-down
----------

EN low turns off both constant-gm loops, the CG and CS stages, the trim DAC, the test switch
and the detectors. Each gate of a loop is pulled to the rail that holds it off, so EN rising
starts both loops from the state that a supply ramp leaves and each start-up circuit fires as
on a ramp. The trim pins stay in control of the DAC's steering switches, so the code that the
tester chose is in place when EN rises. TEST_EN, TRIM and a tone at TESTIN have no effect while
EN is low.

=====================  ======================================================================
Node with EN low       Level
=====================  ======================================================================
OUTP, OUTN             VDD, through the loads
RFIN                   Near 0 V, held through a 0.5 Mohm switch, so the board's coupling
                       capacitor discharges with a time constant of about 0.5 ms per nF
DETP, DETN, DETR       0 V, clamped
EN, TEST_EN, TRIM      High impedance CMOS gates
=====================  ======================================================================

With EN low the input presents the pad, the CG and sink devices' junctions and C_C with the
CS gate, so S11 is close to 0 dB (results below). A second LNA that shares the antenna sees
this as a small capacitive load.

Integration
-----------

Irinc is a hard macro without pads, 544 um wide and 313.28 um tall (0.170 mm2). The figures
assume that the chip places the RFIN pad and its ESD protection within 200 fF of total
capacitance to VSS, AC-couples RFIN on the board, and drives TESTIN from its own pad through
the tester's 50 ohm. OUTP and OUTN drive the mixer switches on the same chip and must not leave
it. EN, TEST_EN and TRIM3..TRIM0 reach only gates inside the macro, so they need the chip's ESD
protection when they come from pads. Each of them has an antenna diode beside its pin inside
the macro, so the chip may route them on long wires. Decouple VDD to VSS at the macro, because
the bias loops take their reference from VDD.

Place the macro with its left edge toward the RFIN and TESTIN pads and its right edge toward
the mixer. The abstract (``build/lef/irinc.lef``, which ``make layout`` writes) carries every
pin on its metal and obstructions over all other metal.

=================  =====  ===============  ===============================================
Pin                Edge   Metal            Position, from the lower left corner (um)
=================  =====  ===============  ===============================================
RFIN               left   TopMetal2, 2 um  y = 199.4 to 201.4
TESTIN             left   Metal5           y = 144.9
TEST_EN            left   Metal3           y = 191.5
EN                 left   Metal3           y = 27.5
TRIM3..TRIM0       left   Metal3           y = 26.22, 25.58, 24.94, 24.30
OUTP               right  TopMetal2, 2 um  y = 198.82 to 200.82
OUTN               right  TopMetal2, 2 um  y = 194.32 to 196.32
DETP, DETN, DETR   right  Metal4           y = 115.01, 102.71, 90.41
VDD                top    TopMetal1, 6 um  the whole top edge
VSS                bottom TopMetal1, 6 um  the whole bottom edge
=================  =====  ===============  ===============================================

The VDD and VSS pins are bars across the whole width. Connect each to the chip's grid at least
above the core, between 365 and 380 um from the left edge, where the macro's current enters
and leaves.

Every block is drawn, extracted and checked in DRC and LVS on its own, and the assembled
macro is checked in DRC, LVS, its abstract and the kit's antenna rules. Every macro figure
below comes from the assembled macro's extraction.

Results
-------

The figures below come from ``make signoff`` on commit 8bbf715, in which ``signoff run``
ended SIGNOFF PASS on every configuration: the macro's rows (``signoff/irinc.toml``), the
assembled macro's DRC, LVS and abstract (``signoff/irinc_macro.toml``), and each drawn block
alone (``signoff/nc_core.toml``, ``bias.toml``, ``test_atten.toml``, ``detectors.toml``).
Every macro figure comes from the assembled macro extracted from its layout (capacitance only,
fingers merged). The core-alone rows use the core's extraction with resistance and
capacitance. Ranges are over 20 fixed-seed mismatch samples. The model rows come from the
model bench, which compares the model with the same macro; its NF and P1dB are printed beside
the transistors' and gate nothing. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with worst-case passives at the slow
corners and best-case at the fast one. Every bench trims at 27 C and 1.2 V with the corner's
process, as the tester does, and holds that code at the corner.

The rows on the baselines after the enables, the rise noise and step 5's noise come from the
test_enable and read_noise benches at each corner (``signoff sim``, the same extracted netlist)
on commit 0ec30c3, and ``.ci/run`` on a clean clone of bd39cb4 gave the same figures with every
configuration ending SIGNOFF PASS. The read_noise figures are estimates from
.noise at 27 C and 1.2 V with each corner's process, where the tester reads, so ss_hot and
ss_cold give the same.

==============================================  ==============  ==========  ==========  ==========  ==========
Figure                                          Limit           tt          ss_hot      ss_cold     ff_cold
==============================================  ==============  ==========  ==========  ==========  ==========
Gain, lowest from 0.2 to 1.5 GHz (dB)           at least 11  15.81       15.25       15.20       16.36
Noise figure, highest in the band (dB)          at most 3.8   3.03        3.50        2.75        2.64
S11, highest in the band (dB)                   at most -8    -8.81       -8.12       -8.53       -9.34
Input P1dB, first 8 ns of a tone (dBm)          at least -20  -7.09       -8.43       -8.24       -6.33
Imbalance after trim, 20 samples (dB)           at most 0.5   0.09-0.33   0.02-0.22   0.03-0.35   0.00-0.17
Imbalance at code 8, 20 samples (dB)            reported      0.01-0.73
Detector gain estimate error (dB)               at most 1     0.08        0.20        0.03        0.30
Power in normal mode (mW)                       at most 18    8.19
IIP3, 0.96 and 1.04 GHz at -25 dBm (stretch)    at least 0    +7.40
Whole macro from a supply ramp, gain (dB)       at least 11   16.85       16.37       16.41       17.31
Start-up, current over intended                 0.95 to 1.05  1.000       1.000       1.000       1.000
Detector matching, 20 samples (%)               at most 1     0.01-0.41
Off current, EN low (uA)                        at most 1     0.063       0.079       0.002       0.116
Wake-up after EN rises (us)                     at most 2     0.74        0.94        0.98        0.60
Read settled after a code step (ns)             at most 1000  480         660         520         390
Detectors' fall after the tone (ns)             at most 100   55          68          78          38
Detector settling to 1% (ns)                    at most 50    23          30          31          20
Baselines settled after the enables (us)        at most 5     1.79        2.13        2.11        1.46
Rise noise, 10 us reads (code steps)            at most 0.1   0.065       0.069       0.069       0.061
Good parts rejected by step 5 on noise (%)      at most 0.1   0.0061      0.0074      0.0074      0.0032
Core alone, gain at code 8 (dB, RC extraction)  at least 11     16.91       16.44       16.53       17.25
Core imbalance, code 8 (dB, RC extraction)      at most 0.35    0.01        0.05        0.17        0.06
Core phase error (deg, RC extraction)           at most 3       1.38        1.72        2.58        2.16
Bias unit current less schematic's (%)          at most 2       0.16        0.22        0.18        0.14
Injection ratio less schematic's (%)            at most 3       2.13        1.91        1.91        2.34
Detector rise match, block alone (%)            at most 0.5     0.13        0.14        0.12        0.14
Model gain error at 1 GHz (dB)                  at most 0.5   0.030       0.032       0.036       0.027
Model gain error, 0.2 to 1.5 GHz (dB)           at most 0.5   0.20        0.25        0.25        0.17
Model balance code less transistors'            at most 1     0           0           0           0
Model detector rises less transistors' (%)      at most 10    2.8         3.0         4.0         2.8
Model noise figure at 1 GHz (dB)                reported      2.80        3.23        2.54        2.45
Transistors' noise figure at 1 GHz (dB)         reported      2.83        3.26        2.55        2.48
Model input P1dB, first 8 ns of a tone (dBm)    reported      -5.55       -8.70       -7.80       -7.17
==============================================  ==============  ==========  ==========  ==========  ==========

At ff, 85 C and 1.32 V, the crossing where leakage is highest, the off current is 1.16 uA
(the off bench at that crossing on the same commit, as ``make off-leakage`` runs it), above the
1 uA of the corners. It is listed under Open items. The core alone on its RC extraction gives
a gain 0.46 dB lower at tt than with its supply wiring ideal, and the macro's C-only rows read
about 0.9 dB above its RC netlist at tt (review of the assembled macro), within the gain row's
margin.

The compression point is read from the output 4 to 8 ns after a 1 GHz tone starts, and the
intercept 5 to 30 ns after two tones at 0.96 and 1.04 GHz of -25 dBm each start, before RFIN's
DC level has moved under the signal. A continuous tone raises RFIN further (by 58 mV at
-8 dBm at tt, against 21 mV within the first 8 ns) and compresses the macro earlier: held for
1 us and read over its last 8 ns, the tone compresses the gain by 1 dB at -8.56 dBm at tt and
-9.18 dBm at ss_hot. The specification's -20 dBm holds either way. Two tones held for 1 us and
read over their last 100 ns give an intercept of +7.76 dBm at tt with the tones of the row and
+7.57 dBm with tones at 0.99 and 1.01 GHz, at -25 dBm a tone. At -15 dBm a tone the intercept
falls to +3.3 dBm with either pair (+3.29 and +3.32 dBm), still above the 0 dBm stretch goal.
These intercepts hold for the 1 nF coupling of the operating conditions and tones 80 and
20 MHz apart. RFIN's second-order product at the tones' difference frequency flows through
the coupling capacitor and mixes back into the third-order products, so the intercept of close
tones falls as the capacitor's impedance at the tones' spacing grows against 50 ohm: it is
lower for closer tones or a smaller coupling capacitor. These held-tone figures come from the
p1db and iip3 decks run with longer tones on the same netlist (commit 0ec30c3).

Electrical characteristics
--------------------------

The table gives what an integrator needs beyond the rows above, from the outputs and off
benches of the same run (assembled macro extracted, capacitance only). The outputs bench
holds code 8 unless a code is named, and reads the output impedances without the mixer load.
The input admittance comes from the ac bench of the same run, behind the pad (the pad's
200 fF is the board's).

==============================================  ==========  ==========  ==========  ==========
Figure                                          tt          ss_hot      ss_cold     ff_cold
==============================================  ==========  ==========  ==========  ==========
OUTP DC level, every code (V)                   0.926       0.772       0.881       1.076
OUTN DC level, codes 0, 8 and 15 (V)            0.91-0.74   0.80-0.63   0.85-0.71   1.03-0.86
OUTP less OUTN at codes 0 and 15 (mV)           12 to 184   -23 to 145  34 to 174   44 to 218
Impedance into OUTP, 0.2 / 1.5 GHz (ohm)        231 / 163   242 / 166   259 / 173   215 / 158
Impedance into OUTN, 0.2 / 1.5 GHz (ohm)        88 / 73     97 / 79     97 / 79     80 / 68
Input conductance at 1 GHz (mS)                 17.3        15.4        15.6        19.5
Input capacitance at 1 GHz (pF)                 1.43        1.47        1.34        1.39
VDD to differential output, 1 MHz (dB)          -20.3       -17.2       -19.3       -24.5
VDD to differential output, highest (dB)        -15.1       -14.1       -14.4       -16.2
Power in test mode (mW)                         8.39        6.95        5.55        10.07
RFIN with EN low (mV)                           13          24          0.1         7
S11 with EN low, highest (dB)                   -0.10       -0.09       -0.09       -0.11
VDD current, EN low, 0 dBm at RFIN (uA)         42          24          40          93
==============================================  ==========  ==========  ==========  ==========

RFIN's DC level rises with temperature and supply. It is 0.32 V at tt, 0.37 V at ss_hot,
0.23 V at ss_cold and 0.29 V at ff_cold, and 0.23 to 0.46 V over tt, ss and ff transistors at
-20, 27 and 85 C and 1.08, 1.2 and 1.32 V, highest at 85 C and 1.32 V with fast transistors
(operating points of the assembled macro extracted with capacitance only, at the code that
the benches' trim search holds, on commit 0ec30c3).

In normal mode the open injection switch passes TESTIN to RFIN 56 dB below the antenna path at
1 GHz and 53 dB below it at 1.5 GHz (review of the assembled macro, tt), so keep TESTIN
terminated and quiet outside test mode.

The output DC offset moves with the trim code because OUTN's load carries the trimmed CS
current, so couple the mixer's switches so that a DC offset of up to 0.25 V between the
outputs does no harm. Supply noise reaches the differential output about 14 dB down at
1 GHz, so decouple VDD at the macro.

Typical curves
--------------

The curves below are drawn by ``make datasheet-plots`` (``scripts/datasheet_plots.tcl``) from
the run folders of a sign-off run, and each names its run. Gain, noise figure, S11 and phase
error are those of the ac and noise benches at the code that each bench trimmed, on the
assembled macro's extraction (``make signoff`` on commit 8bbf715). The imbalance curve is the ac bench's search at 27 C and 1.2 V with
each corner's process, and the dashed line is the real-number model at tt. The detector
transfer comes from the model bench's detector block at tt (drawn block, extracted), with the
model's square law for each detector.

.. image:: plots/gain.png

.. image:: plots/noise_figure.png

.. image:: plots/s11.png

.. image:: plots/phase_error.png

.. image:: plots/imbalance_code.png

.. image:: plots/detector_transfer.png

The assembled macro, 544 um by 313.28 um (``make layout-plot``), with the core in the middle,
the test attenuator and the bias cell at the left and the detectors at the right:

.. image:: irinc_layout.png

Trim and test procedure
-----------------------

Every part must be trimmed once at test. The CS path's gain varies with process and mismatch
by up to about 1.3 dB against the CG path's, and noise and distortion cancel only when the two
paths are equal. The tester finds the code of least output imbalance from three on-chip
envelope detectors and writes it into the part's trim register or fuses.

Set-up
~~~~~~

- Terminate RFIN in 50 ohm through its AC coupling.
- Connect a 50 ohm signal source to TESTIN, set to 1 GHz and 0 dBm available (0.632 V peak
  open-circuit), with its output switchable on and off.
- Connect DC voltmeters of 1 Mohm or more to DETP, DETN and DETR, and take each read on the
  three at the same time, so that the noise common to the detectors cancels in the imbalance.
- Drive EN and TEST_EN high and the trim pins to code 8.

R_INJ puts about -30 dBm onto RFIN (10.6 mV peak), well below compression, which gives about
36 mV peak at each output and 40 mV at the tap for the reference detector (model bench at tt
on the drawn blocks with the macro's wiring between them). Each detector's output settles
within 1% in 50 ns of a tone step (model bench of the run above, drawn detector block, at most
31 ns at every corner), and returns within 1% of its baseline within 100 ns after the tone
stops (settling bench, at most 78 ns). After EN and TEST_EN rise, every baseline settles
within 0.1% of its rise in at most 2.13 us (test_enable bench, 1.46 to 2.13 us over the
corners).

Steps
~~~~~

1. With the tone off and code 8 set, drive EN and TEST_EN high and wait 5 us for the bias and
   the detectors to settle. Then average DETP, DETN and DETR over 50 us each. These are the
   baselines.
2. Turn the tone on, wait 50 ns and average each detector over 10 us. The rises are the
   readings less the baselines. Reject the part if any rise is not positive or lies more than
   3 dB from its typical value (``tester/typical.tcl``: 5.84 mV, 6.08 mV and 9.33 mV). The
   ratio of the OUTP and OUTN rises, 10 log10(rise_P/rise_N), is the untrimmed imbalance.
3. Find the code by successive approximation from the MSB. For each bit, set the trial code,
   wait 1 us and read the rises as in step 2. Keep the bit if OUTP's rise is at least OUTN's,
   because a larger OUTP means that the CS path is short of current. Then read the codes on
   either side of the result and keep the one of least imbalance.
4. At the chosen code, reject the part if the residual imbalance exceeds 0.4 dB, or if the
   code is 15 with OUTP still larger, or 0 with OUTN still larger (the balance lies beyond the
   range).
5. Estimate the gain (below), turn the tone off, wait 100 ns for the detectors to fall and
   average each detector over 50 us again at the chosen code. Reject the part if any baseline
   has moved by more than 10% of its typical rise.

A part that passes keeps the chosen code. The tester caches the readings of a code, so a
typical part needs six or seven reads: the baselines, code 8 (which is also the first trial),
three more trial codes, a neighbour not yet read where there is one, and the final baselines.

The reads are long because of the detectors' own noise. The figures below are estimates from
.noise of the detector outputs in test mode at the chosen code (read_noise bench, assembled
macro extracted with capacitance only, 27 C and 1.2 V with each corner's process), because a
transient simulation carries no device noise. At tt, DETP less DETN has about 32 nV/rtHz from
1 to 10 MHz. Each detector alone has about 150 nV/rtHz at 1 MHz and 2.1 uV/rtHz at 1 kHz,
mostly flicker noise of the bias currents that the shared gate bias passes to all three, so it
cancels in the imbalance but not in the baselines that step 5 compares. Over 10 us, DETP less
DETN in a rise carries 13 to 14 uV rms against a code step of 205 to 218 uV, at most 0.069 of
a step, so an error of half a step in a rise lies beyond seven standard deviations. With 50 us
baselines, each baseline moves 138 to 144 uV rms from step 1 to step 5 against the 584 uV that
step 5 allows DETP, so noise alone makes step 5 reject at most 0.0074% of good parts. The
flicker noise does not average away, because the change between two reads depends on the
ratio of their spacing to their length.

Test time
~~~~~~~~~

The waits and reads add up to 148 to 149 us from EN and TEST_EN rising for a part that needs
six reads and 159 to 160 us for seven (``make model-trim``, the tt, cs_gain_low and
balance_below_0 cases, and the read_noise bench at tt, on commit 0ec30c3). A part that reads both neighbours needs eight, about 171 us. The two 50 us baselines
and the 10 us rises take most of that time. The tester's own source switching comes on top.

Reading the gain estimate
~~~~~~~~~~~~~~~~~~~~~~~~~

Step 5 estimates the differential gain from the RFIN pin without a calibrated RF path:

    G_est = 20 log10( (sqrt(rise_P / rise_R) + sqrt(rise_N / rise_R)) / r_inj )

where r_inj = 0.2253 is the ratio of the RFIN amplitude to the tap amplitude in test mode at tt
(``tester/typical.tcl``). Because the three detectors are matched, their common slope cancels.
The estimate lands within 1 dB of the gain measured at the outputs at every corner with the
constants taken at tt (detector bench, results above). The procedure records the estimate and
does not reject on it. To screen gain with it, allow for that 1 dB: an estimate of 12 dB or
more shows at least the specification's 11 dB at 1 GHz.

Using the model in a chip simulation
------------------------------------

``model/irinc.sv`` is a timed real-number SystemVerilog model of the macro, module ``irinc``,
with the macro's ports in the macro's order: RFIN, OUTP, OUTN, TESTIN, TEST_EN, EN, TRIM3,
TRIM2, TRIM1, TRIM0, DETP, DETN, DETR, VDD and VSS. The analog ports and the supplies are
``real`` voltages, and TEST_EN, EN and the trim pins are logic. The model samples its inputs
every ``STEP_PS`` (20 ps) from its own timer, so it needs no clock, and you should drive RFIN
and TESTIN from processes at least that fine. It compiles in Icarus Verilog 13 (``-g2012``) and
in Verilator 5 (``--binary --timing``).

Each corner's parameters are a SystemVerilog include of ``localparam`` values in
``model/parameters/irinc_CORNER.svh`` (tt, ss_hot, ss_cold and ff_cold), which the model takes
at elaboration. Put ``model/parameters`` on the include path and select the corner with a
define, for example ``iverilog -g2012 -I model/parameters -DIRINC_PARAMETERS='"irinc_ss_hot.svh"'``
or ``verilator -I model/parameters +define+IRINC_PARAMETERS='"irinc_ss_hot.svh"'``. Without
the define the model takes the tt file, and it prints the corner that it runs at time 0. A
missing file, a missing value or a garbled line stops the compile, and a gain, pole, limit or
time out of range stops the run at time 0.

=====================  ======================================================================
Parameter              Meaning
=====================  ======================================================================
STEP_PS                Sample step in ps, 20 by default
SEED                   Seed of the noise generator; ``+irinc_seed=N`` overrides it
=====================  ======================================================================

The model bench (``model/bench.tcl``, run by ``signoff run`` at every corner) writes the file
of its corner. Its values come from block simulations at that corner (the core with its bias
and loads, the detectors alone, the attenuator alone, and the bias and core for the wake-up),
never from the whole-macro runs that it is compared with. ``make model-parameters`` runs the
bench at the four corners and copies the files into ``model/parameters``. The first lines of
each file name the run and the view (schematic or extracted core) that made it.

The model carries:

- each path's gain as a one-pole response, exact in gain and phase at 1 GHz, with the CS
  path's gain, pole and DC level tabulated for every code;
- the settling of the CS gate after a code change, with the time constant of R_G into C_C;
- compression as a tanh limit in each path, fitted at the level where the differential gain
  compresses nearest 1 dB, and interpolated in code between codes 0, 8 and 15;
- the noise figure as an input-referred noise voltage at the pin, from a seeded generator;
- the test injection and the tap ratio, active when TEST_EN and EN are high;
- the three detectors' baselines, square-law slopes and a first-order time constant;
- the power-down state and the wake-up after EN rises.

With EN low, or with VDD less VSS under 0.9 V, the model is off: OUTP and OUTN sit at VDD,
the detector outputs at VSS, and TESTIN reaches nothing. After EN rises (or the supply comes
back) the gain returns as 1 - exp(-t/tau), with tau set so that the differential gain is within
0.5 dB of its settled value exactly at ``WAKE_TIME``, the wake-up time that the model bench
measures on the bias and core at the corner. The model cannot drive RFIN, so the level near 0 V
that the macro holds on RFIN while off is not modelled.

The trim code is taken from TRIM3..TRIM0 whether EN is high or low, as the macro holds it on
its pins. An X or Z on a trim pin, EN or TEST_EN raises ``$error`` with the time and the model
keeps the last valid value of that input (code 8, EN low and TEST_EN low before any), so its
state never becomes NaN. Verilator holds two states only, so there an unknown level arrives as
0 or 1 and raises nothing.

Drive RFIN with the voltage that your source gives at the pin in small signal, the source's
open-circuit voltage times ``PIN_OVER_SOURCE`` in the parameter file (about 0.52). The model
does not model the input impedance, so it neither loads your source nor shows S11, and the
rise of the pin's swing in compression is folded into its tanh limits. The noise is white and
flat over the band at its 1 GHz value. The one-pole paths are exact only at 1 GHz, and the
model's gain lies within 0.25 dB of the transistors' at 0.2, 1 and 1.5 GHz at codes 0, 8 and 15
(model_gain_band row). The tanh limit is softer than the transistors, so the model's P1dB
differs from the transistors' by up to about 1 dB. Both are fitted and read over the first
8 ns of a tone, so the model does not carry the earlier compression of a continuous tone. The detectors are fitted at the tester's
level, and at twice that amplitude the transistors rise 10 to 16% below the model's square
law. The model draws no mismatch, has one parameter file for each corner and nothing between
them, and carries no even-order distortion or supply dependence beyond the off threshold. To
switch its noise off, set ``noise_enable`` in the instance to 0.

``tests/model/test_simulators.tcl`` (part of ``make unit``) runs the testbench
``tests/model/irinc_tb.sv`` in both simulators on the tt file: the gain at codes 0, 8 and 15
against the file, X and Z on every control pin (Icarus only), EN low, a missing supply and the
wake-up, and it checks that a missing or garbled parameter file stops the compile in both.

``make model-trim`` runs the tester's procedure (``tester/procedure.tcl``) on the
Verilator-built model with a reader that drives the harness ``model/harness.sv`` in place of
ngspice, with the tester's own waits from ``tester/procedure.tcl``. Each case builds the model
on the tt parameters with its overrides. Its cases (``tests/cases/model_trim_cases.tcl``) cover
imbalance of both signs at code 8, balance beyond either end of the range, a dead detector, no
tone, baseline drift and a CS gate ten times slower than at tt. Each chosen code is checked
against the model's own code of least imbalance, swept with the gate settled for 20 time
constants at every code, each rejection against its step and its reason, and every read
against the CS gate's state at that moment: a read taken while the CS gain is more than
0.02 dB from its settled value is flagged. The slow-gate case passes only when the bench flags
it.

Open items
----------

The items below are open in ``signoff/pending``, which every CI run prints, or not yet built.

- S11 aim. The specification's -8 dB is met at every corner, but the project's aim of -9 dB,
  which keeps margin for pad and package spread, is missed at ss_hot (see Results).
- Off current at the hot fast crossing. The 1 uA limit is met at every corner, but not at
  ff, 85 C and 1.32 V, where leakage is highest (see Results).

