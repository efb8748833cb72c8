Layout
======

Irinc is drawn in Magic from the kit's device generators, block by block, and assembled into
one macro with explicit straps. ``layout/draw.tcl`` holds the few drawing procedures that the
scripts share. Each block is a cell of its own, drawn by its own script: the noise-cancelling
core (``layout/nc_core.tcl``, which places the CG stage, the CS stage and the trim DAC of
``layout/cg_stage.tcl``, ``layout/cs_stage.tcl`` and ``layout/trim_dac.tcl``), the bias cell
(``layout/bias.tcl``), the test attenuator (``layout/test_atten.tcl``) and the detectors
(``layout/detectors.tcl``). ``layout/irinc.tcl`` draws the four blocks again inside the
macro, places them, wires them and labels the macro's pins.

``make layout`` runs each script through ``layout/write.tcl`` in its own folder under
``build/layout``, writes ``build/gds/CELL.gds`` for every block and for the macro, adds the
EXTBlock layer that Magic leaves out around the rppd bodies (``layout/extblock.py``), and
copies the macro's abstract, which Magic's own ``lef write`` makes, to ``build/lef/irinc.lef``.
``make layout-plot`` draws ``doc/irinc_layout.png`` and ``doc/nc_core_layout.png``.

.. image:: irinc_layout.png

The macro
---------

Floorplan
~~~~~~~~~

The macro is 544 um wide and 313.28 um tall (0.170 mm2). In its own coordinates the core keeps
the origin of its cell, so the macro spans x = -124 to 420 um and y = -23 to 290.28 um.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Placed at (x, y of the lower left, um)
   * - Core (``nc_core``)
     - 264.1 by 280.3
     - (-8.3, 0)
   * - Test attenuator (``test_atten``)
     - 89 by 60
     - (-114, 113.9)
   * - Bias cell (``bias``)
     - 77.5 by 60
     - (-102.5, 188.4)
   * - Detectors (``detectors``)
     - 140 by 114.2
     - (270, 51.1)

The core sits in the middle. The column at its left holds the test attenuator under the RFIN
line and the bias cell 10 um above it, with their right edges 1.5 um from a 21 um channel
along the core's left edge. The detectors sit right of the core, under the output lines, behind
a 14 um channel. The supplies are two TopMetal1 bars 6 um tall across the whole width, VDD
along the top edge and VSS along the bottom edge. A channel under the core, between it and
the VSS bar, carries the lines from the left column to the detectors.

The pads are on the left: RFIN, TESTIN and the static inputs leave at the left edge, and the
outputs and the detector outputs at the right edge, toward the mixer.

Pins
~~~~

Every pin is labelled on its metal in the macro's top cell and ends on the macro's edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Position (um)
   * - RFIN
     - left
     - TopMetal2, 2 um
     - y = 176.4 to 178.4
   * - TESTIN
     - left
     - Metal5, 0.6 um
     - y = 121.9
   * - TEST_EN
     - left
     - Metal3, 0.4 um
     - y = 168.5
   * - EN
     - left
     - Metal3, 0.4 um
     - y = 4.5
   * - TRIM3, TRIM2, TRIM1, TRIM0
     - left
     - Metal3, 0.4 um
     - y = 3.22, 2.58, 1.94, 1.30
   * - OUTP
     - right
     - TopMetal2, 2 um
     - y = 175.82 to 177.82
   * - OUTN
     - right
     - TopMetal2, 2 um
     - y = 171.32 to 173.32
   * - DETP, DETN, DETR
     - right
     - Metal4, 0.6 um
     - y = 92.01, 79.71, 67.41
   * - VDD
     - top, whole width
     - TopMetal1, 6 um
     - y = 284.28 to 290.28
   * - VSS
     - bottom, whole width
     - TopMetal1, 6 um
     - y = -23 to -17

OUTP and OUTN run side by side on TopMetal2 from the core to the right edge, 2.5 um apart.
RFIN runs on 2 um of TopMetal2, the metal farthest from the substrate, from the left edge
over the left column to the core's TopMetal1 strip, and drops through TopVia2 into the core's
strip and into the attenuator's RFIN plate at the plate's corner. The line passes 2.5 um above
the attenuator and 10 um below the bias cell. TESTIN enters 54.5 um below RFIN.

Supplies
~~~~~~~~

VDD comes from the top bar down a 6 um TopMetal1 strap over the core's VDD trunk to the load
plate, where 28 TopVia1 hand the loads' current to the trunk (0.34 mA a cut at ff, 85 C,
1.32 V and code 15), and the trunk's top end is tied
into the bar as well. The core's VSS return, already on TopMetal1, drops straight into the
bottom bar on 6 um of TopMetal1, so the CS current crosses no via on its way to the pin. The
left column's blocks reach the bars through two 3 um Metal5 straps in the left channel, one
from each bar, with their Metal4 rails extended into the straps through Via4 arrays. The
detectors' VSS rail drops into the bottom bar at both ends, and their VDD rail reaches a 3 um
Metal5 strap at the right edge that rises to the top bar.

Routes between the blocks
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Net
     - From, to
     - Drawn as
   * - vbp
     - bias cell to the core's vbp pin, and to the detectors
     - Metal4 into the core at y = 227.28 um; down the left channel on Metal2 (x = -21 um),
       under the core on Metal4 (y = -4 um) and up the right channel on Metal4 (x = 259 um)
   * - test_on
     - attenuator to the detectors' test_en
     - Metal4 down from the attenuator, under the core at y = -8 um, up the right channel at
       x = 267 um, Metal3 into the detectors
   * - tap
     - attenuator to the reference detector
     - Metal5 down from the attenuator, TopMetal2 (2 um) under the core at y = -13 um and up
       the right channel at x = 263 um, Metal5 into the detectors
   * - en
     - EN pin to the core, the attenuator and the bias cell
     - the core's Metal3 line at y = 4.5 um out to the pin, a Metal4 riser at the left edge of
       the column (x = -118 um), Metal3 into the attenuator and the bias cell
   * - OUTP, OUTN
     - core to the pins and the detectors' inputs
     - TopMetal2 lines; OUTN leaves the core's Metal5 strip through TopVia1 and TopVia2 at
       x = 235 um and turns up at x = 259 um. The detectors' inputs reach the lines on 2 um
       TopMetal1 drops.

test_on rises right of vbp in the right channel because its run under the core lies below
vbp's. The inter-block nets vbp, tap and test_on are labelled in the macro's top cell, so that
the flat extraction keeps their names.

Antenna diodes
~~~~~~~~~~~~~~

EN, TEST_EN and TRIM3 to TRIM0 reach only gates inside the macro, and the chip's routing
will hang long wires on them. Each has a diode next to its pin: the drain of a 1 um by 0.13 um
NMOS held off, with its gate, source and ring on VSS (``XMD*`` in ``cells/irinc.spice``). The
kit's antenna deck counts any N+ diffusion of more than 0.16 um2 on the net as protection.
The kit's own ``dantenna`` device was tried first, but Magic's extraction merges its cathode
with the substrate once the diode sits inside a hierarchy, so LVS saw every protected pin
shorted to VSS. The diodes for the trim and EN pins stand in a row at y = 6.5 um above their
lines, and the one for TEST_EN beside its pin.

``make antenna`` runs the kit's antenna deck (``run_drc.py --antenna_only``) on the macro's
GDS and reads its report with ``layout/antenna.tcl``. It fails on any violation, and also
when the report is missing, cut short or names no antenna rule.

Abstract
~~~~~~~~

``build/lef/irinc.lef`` is Magic's ``lef write -hide`` of the macro: CLASS BLOCK, 544 um by
313.28 um, every pin on its own metal with its direction, VDD and VSS as POWER and GROUND pins
over the whole bars, and obstructions over all other drawn metal on every layer. Magic
obstructs the extent of each layer's metal, so a stack of every metal sits at each corner of
the outline on the supply bars, and each layer's obstruction then spans the whole outline
apart from the pins.
``signoff/irinc_macro.toml`` holds the macro's DRC, LVS and LEF checks and its one row.

Wiring on the macro's nets
~~~~~~~~~~~~~~~~~~~~~~~~~~

From the capacitance-only extraction of the macro (``make extract``), against the core's own:

.. list-table::
   :header-rows: 1

   * - Net
     - Macro (fF)
     - Core alone (fF)
   * - RFIN
     - 137.8
     - 117.6
   * - OUTP
     - 111.3
     - 82.6
   * - OUTN
     - 199.7
     - 166.0
   * - tap
     - 61.3
     -
   * - vbp
     - 103.3
     - 17.9

Of RFIN's 20 fF more, 12.7 fF is to VSS and 3.5 fF to VDD along the line and the attenuator's
plate, and 3.7 fF is to the switch side of the DC block, which is part of the attenuator. TESTIN
and tap have no extracted coupling to RFIN. OUTP and OUTN couple 10 fF to each other along
their lines. A first route ran RFIN on 10 um of TopMetal1 over the attenuator's VDD rail and
gave 33 fF more than the core alone, which took S11 at ss_hot to -8.05 dB.

The noise-cancelling core
-------------------------

The core (``nc_core``) holds the CG stage, the CS stage and the trim DAC with their loads and
power-down switches. ``layout/nc_core.tcl`` stacks the three stage cells, draws the load row
and the routes between the cells, and labels the ports. ``signoff/nc_core.toml`` checks the
core alone on its extraction with resistance.

.. image:: nc_core_layout.png

Floorplan
~~~~~~~~~

The core is about 264 um wide and 280 um tall. The three stage cells are stacked from bottom
to top (trim DAC, CS stage, CG stage), each with a 4 um Metal4 supply rail along its top and
bottom edges, and neighbouring cells share a rail. The load row sits right of the stages just
above the shared VSS rail. Both supplies run up the right edge as 6 um Metal5 trunks.

RFIN enters at the left edge on a TopMetal1 strip 6 um wide, which joins the RFIN pads of the
two cells. The C_C array fills the top left of the CS cell, with its top plates on TopMetal1
and so directly on RFIN. M_CG and M_SK sit in the bottom left corner of the CG cell with their
RFIN bars facing each other. Metal4 and Metal5 plates fill the space between the two bars and
are tied to both along their whole length, and TopMetal1 covers the plates out to the left
edge. OUTP leaves M_CG's drain bar along its whole length up to TopMetal2 and runs on 2 um of
TopMetal2 into both halves of R_L. OUTN rises on 8 um of Metal5 from the cascodes under the
middle R_L/3 unit into a Metal4 and Metal5 collector under the three units. The load tops
rise to a Metal4 and Metal5 plate, which reaches the VDD trunk on Metal4 through one Via4
array (the joint that the planted layout fault leaves out).

In the CS cell R_G stands between the C_C array and the CS rows, the CS row sits under the VSS
rail with the cascode row below it, the three C_VC units are stacked under the cascode row,
and C_OUT (an NMOS gate capacitor) sits beside them. C_P, the loop mirror, the loop pair and
the start-up devices fill the bottom of the cell. The nets vbpcs and idac are labelled on
their Metal4 risers at the left edge, so that the benches' node sets reach them.

Power-down switches
~~~~~~~~~~~~~~~~~~~

Each stage has its own minimum inverter for enb and its own switches, drawn as one-finger
devices with single vias by ``small_mos`` in ``layout/draw.tcl``. The exception is MOFFR, the weak
hold on RFIN (0.15 um by 20 um), which is placed directly from the kit's generator and turned
upright with ``turn_left``. Every switch's source is tied to its own guard ring, and the ring is
tied to the supply that the switch pulls to.

.. list-table::
   :header-rows: 1

   * - Device
     - Node
     - Placed
   * - CG inverter, MOFFG
     - enb, vbcg
     - above M_SK, left of its bias risers, with MOFFG's drain on the vbcg line (Metal4)
   * - MOFFR
     - RFIN
     - upright between the cell's left edge and M_SK, above M_CG's left replica finger, with the
       drain at the bottom under the RFIN TopMetal1 strip and stacked straight up into it on
       single vias. enb enters the right gate row at the enb line.
   * - CS inverter NMOS, MOFFN, MOFFC, MOFFS, MOFFI
     - enb, vgn, vcas, st, idac
     - right of the start-up devices between the C0 and C1 channels, with the drains dropped to
       their C0 lines (MOFFI's rises on Metal4 to the idac channel under the C_C array)
   * - CS inverter PMOS, MOFFL
     - enb, vbpcs
     - above MS1 in the PMOS row's N-well, rings to the VDD rail on Metal4
   * - MS1 (start-up pull-up)
     - gate on enb
     - unchanged, its gate strip now rises to enb

The ``en`` pin sits on Metal3 at the left edge just above the trim inputs. From there en rises
on Metal4 at x = -8 um, 2 um left of the idac riser, and enters each stage on Metal3.
In the CS cell en and enb run on Metal3 between the C0 channel and row 1. In the CG cell en
enters above the inverter and enb runs below it to MOFFG and MOFFR. Because en is a static
level, the route has no shield. It couples 2.8 fF onto idac and 0.26 fF onto RFIN.

Note that a Metal1 spur must not cross MS1, because its gate contact is a Metal1 strip along
the whole 20 um gate. Also note that the mirror's gate line in the PMOS row runs on Metal2
over the top gate pad of MOFFL, so MOFFL takes its gate from the bottom pad.

Solving the resistor network of the RC extraction with a unit current gives 0.52 ohm from the
RFIN pin to M_CG's sources, 3.3 ohm from M_CG's drains to R_L, 1.7 ohm from the OUTP pin to
R_L (0.62% of R_L), 0.82 ohm from the OUTN pin to the R_L/3 units (0.89% of R_L/3), 1.1 ohm
from the C_C bottom plates to the M_CS gates and 0.7 ohm from C_VC to the cascode gates.

Matching
~~~~~~~~

- The CS row holds 21 two-finger units of the kit's NMOS without rings of their own: a dummy,
  three M_CS units, a replica unit, five M_CS units, a replica unit, five M_CS units, a replica
  unit, three M_CS units and a dummy, symmetric about the middle. M_CS and its replica are the
  same unit with the same neighbours. The generator joins all gates of a multi-finger device,
  so the two devices can't share one diffusion, and every finger is an edge finger. The common
  shift is estimated at 0.1 to 0.2 dB of CS gain, inside the trim. One guard ring surrounds the
  CS and cascode rows.
- The cascode row repeats the replica and dummy units and draws M_CAS as one device under
  each run of M_CS units (6, 10, 10 and 6 fingers). M_CAS then has 8 of 32 fingers at an edge
  against all 6 of the replica cascode's, estimated at 0.03 to 0.1 dB of imbalance.
- The CS loop's MN1 sits in the middle of its four copies with a dummy at each end, the loop
  resistor beside the pair, and the loop mirror's PMOS alternate in a common-centroid order.
- The trim DAC's units sit in two rows in one N-well with each group's centroid at the array's
  centre.
- M_CG's replica is two one-finger devices, one at each end of M_CG's row.
- R_L is two parallel halves of 4 um by 8.26 um at both ends of the three R_L/3 units of
  4 um by 4 um, with dummies at the row ends, so R_L and R_L/3 share one centroid and width.

Capacitance on RFIN
~~~~~~~~~~~~~~~~~~~

The capacitance-only extraction gives 118 fF of wiring on RFIN (117 fF before the
power-down switches were drawn, unchanged within 0.2 fF when MOFFR became the long hold),
150 fF on the CS gate, 83 fF
on OUTP and 166 fF on OUTN, and 38 fF between RFIN and OUTP. No metal runs under the C_C array.

Metal widths
~~~~~~~~~~~~

The kit allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1 and
0.4 mA a via from Via1 to Via4. The notes give no figure for TopVia1, TopVia2 and TopMetal2,
so the Via4 and TopMetal1 figures are used for them. The currents are from ``make
core-currents`` (schematic, ff, 85 C, 1.32 V, code 15, run before R_LOOP went from 3 to
3.1 um, which lowers the CS and loop currents by about 3%): supply 10.95 mA, M_CG 1.56 mA,
M_CS 6.84 mA, idac 1.26 mA, CS loop 1.03 mA.

.. list-table::
   :header-rows: 1

   * - Path
     - Current
     - Drawn as
     - Margin
   * - M_CG bars, RFIN plate, OUTP stack
     - 1.56 mA
     - 1.6 um bars on Metal3 to Metal5 with via arrays along them
     - at least 80%
   * - OUTP run
     - 1.56 mA
     - 2 um of TopMetal2
     - 95%
   * - each R_L half head
     - 0.78 mA
     - 18 Via1, at least 14 vias a level, four TopVia2
     - at least 50%
   * - each R_L/3 unit head
     - 2.28 mA
     - 18 Via1, at least 42 vias a level, 3.86 um of Metal2 to Metal4
     - at least 67%
   * - OUTN strip and pin
     - 6.84 mA
     - 4 um of TopMetal1, 8 um of Metal5, 24 TopVia1
     - 57%
   * - M_CS and replica sources to VSS
     - 8.1 mA
     - Metal3 to Metal5 bands, 264 Via2, 378 Via3 and Via4, TopMetal1 plate and 3.6 um strap
     - at least 85%
   * - idac, CS cell to the DAC
     - 1.26 mA
     - 1.8 to 2 um of Metal4 and Metal5, no via in the route
     - at least 56%
   * - CS loop return
     - 1.03 mA
     - 1.5 um Metal3 with a Metal5 strap, 18 Via3 at the trunk
     - 65%
   * - load plate into the VDD trunk
     - 8.7 mA
     - 9 um of Metal4, 198 Via4
     - 52%
   * - VSS and VDD rails and trunks
     - up to 2.4 mA
     - 4 um Metal4 rails, 6 um Metal5 trunks, 77 Via4 a joint
     - at least 70%

The bias cell
-------------

``layout/bias.tcl`` draws the constant-gm bias as a cell of 77.5 um by 60 um, with the VSS
rail along the bottom edge and the VDD rail along the top edge (4 um of Metal4 each).
``signoff/bias.toml`` checks it alone on its extraction with resistance, against the
schematic's unit current at each corner.

The lower right holds the loop's NMOS: the pair row with the cascode row on top, MS2 and MS3
at the left end of the cascode row and MNC at its right end, and R1 upright 3.3 um right of
the pair row. The NMOS power-down switches and the inverter's NMOS sit in a row above the
pair. The mirror row (MP1, MP2, MP4) and MP3 sit under the VDD rail, with MOFF1, MS1, MINVP and
MOFF2 in the top left. C1 (30 um) fills the lower left and C2 (10 um) the right edge above R1,
with nothing drawn under either. A channel of seven Metal3 lines (en, enb, st, vbp, vcas, vgn,
vpc) runs between the PMOS band and the rest, and every device reaches its line on a Metal4
drop. vpc, vgn, vcas and st are labelled on their lines, so that the benches' node sets reach
the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Metal
     - Position in the cell (um)
   * - vbp
     - right
     - Metal4, 0.4 um
     - y = 41.5
   * - en
     - left
     - Metal3, 0.4 um
     - y = 38.8
   * - vdd, vss
     - top, bottom
     - Metal4 rails, 4 um
     - full width

Matching:

- The pair row holds eight one-finger units of 4 um by 2 um with abutted rings, in the order
  D A A B C A A D (B is MN1, C is MN3, A the MN2 copies, D the dummies). MN2's centroid is the
  middle of the row, and MN1 and MN3 sit half a pitch on either side of it. MC1 and MC3 stand
  directly over MN1 and MN3.
- MP1, MP2 and MP4 are each two units of two 8 um fingers, in the order MP2 MP1 MP4 MP4 MP1
  MP2, so that the three share one centroid. LVS merges each pair of units.
- R1 stands 3.3 um clear of the pair row's last ring, with its own ring.
- MN1 and MN3 take their sources straight down to the VSS rail on Metal4. With the ring as
  MN1's only source path, the unit current was 0.8% higher on the RC extraction.

MS1 (0.5 um by 20 um) is drawn without a ring, because the ringed device's gate contact is
too narrow for a Via1. It lies between MOFF1 and MINVP in one N-well, and their rings are its
taps. At ff, 85 C and 1.32 V the cell draws 156 uA, about 39 uA a branch, so every drawn path
has at least 75% margin on the kit's current limits.

The test attenuator
-------------------

``layout/test_atten.tcl`` draws the test attenuator as a cell of 89 um by 60 um with the same
rails. ``signoff/test_atten.toml`` checks it alone on its extraction with resistance, with
the injection ratio at 1 GHz judged against the schematic at each corner.

The DC block C_DC (26 um) fills the top right corner. Its TopMetal1 top plate is widened to
the top and right edges and is the rfin port, so that the macro's RFIN line lands on it
directly. The injection switch M_SW stands just left of C_DC. Its source column rises on
Metal3 to Metal5 along its whole length into C_DC's bottom plate, so the switch-side node
(``blocked``) is short. R_DC is drawn as two 48 um halves in series beside the resistor row.
The resistor row sits on the VSS rail: a dummy, RB2, RB1, RT5 to RT1, the three pairs of R_INJ
and a dummy. TESTIN enters at the left edge on Metal5, 20 um below the rfin plate, and climbs
to a Metal4 bus over the row. The NAND and the inverter are one-finger devices in the top left
corner. test_on leaves under the VDD rail to M_SW's gate and drops to the bottom edge through
a 5 um notch in the VSS rail, whose two pieces are joined on Metal3.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Metal
     - Position in the cell (um)
   * - rfin
     - top right corner
     - TopMetal1 plate
     - x = 61.6 to 89, y = 28.8 to 60
   * - testin
     - left
     - Metal5, 1 um
     - y = 8
   * - test_en, en
     - left
     - Metal3, 0.4 um
     - y = 54.6, 55.4
   * - tap
     - bottom
     - Metal5, 1 um
     - x = 11.74
   * - test_on
     - bottom
     - Metal4, 1 um
     - x = 55
   * - vdd, vss
     - top, bottom
     - Metal4 rails, 4 um
     - full width

R_INJ and the tap divider are built of one unit, the rppd of 1 um by 7.5 um (2 kohm), fifteen
in one row at a 3.12 um pitch in the same orientation, with a dummy at each end. R_INJ is three
parallel pairs of two units in series (1.33 kohm). The tap is RT1 to RT5 in series over RB1 and
RB2 in parallel (1/11). The heads rise through 2 by 2 via arrays, the inject bus is 1.6 um of
Metal3 and RB1 and RB2 reach the rail directly, because each ohm in series with an R_INJ
branch moves the ratio by about 0.07%. In test mode about 0.22 mA peak flows through R_INJ,
M_SW and C_DC, and every path has at least 45% margin.

The detectors
-------------

``layout/detectors.tcl`` draws the three detectors and their shared bias as one flat cell of
140 um by 114.2 um with the same rails. ``signoff/detectors.toml`` checks it alone on its
extraction with resistance, with the three rises for one tone judged against each other at
each corner.

The matched devices sit in the middle, stacked from the bottom: the three hold caps XCH in
a row (the tap detector's in the middle), the sink block, four Metal3 source buses, the
follower row, three gate tracks between four VSS shields, and three input tiles (XCC, XRB,
XCFOL and the header MHDR) drawn as translated copies. The bias replica, the sink reference,
the enable inverter and the clamps sit at the left. XCB, drawn as two 28.3 um units because
the kit's MIM generator stops at 30 um a side, and the three output filters fill the right
column.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Metal
     - Position in the cell (um)
   * - outp, outn
     - top
     - TopMetal1 pads, 3 um
     - x = 77.3, 100.3
   * - tap
     - left
     - Metal5
     - y = 52
   * - test_en
     - left
     - Metal3, 0.4 um
     - y = 99.18
   * - vbp
     - left
     - Metal4, 0.6 um
     - y = 106.18
   * - detp, detn, detr
     - right
     - Metal4, 0.4 um
     - y = 40.87, 28.57, 16.27
   * - vdd, vss
     - top, bottom
     - Metal4 rails, 4 um
     - full width

Matching:

- The follower row reads D P M N M R M R M N M P D (D dummy, M a replica, P, N and R the
  detectors' followers), so every group has its centroid at the middle and no follower stands
  beside another detector's.
- The sinks are half units of 2 um by 32 um, two for each MS1 and four for MK1 and MK2, in two
  columns and seven rows: D D, P N, R K, K K, K R, N P, D D (K the reference). LVS merges the
  halves.
- Every gate stub and gate lead has one length, and the gate tracks lie between VSS shields.
  On the RC extraction 1 fF more on a gate lowers that detector's rise by 0.58%, and 1 fF on
  an input by 0.17%. The tap lead is longer than the outp and outn leads, so these carry
  TopMetal1 branches (22 um and 15.3 um) that balance it, set on the RC extraction.

Each gate net carries about 19 fF of wiring where the schematic estimated 3 fF, so the rise
at tt is 8.50 mV on the extraction against 9.37 mV on the schematic. The three lose the same
share. At ff, 85 C and 1.32 V the block draws 61.7 uA, and every path has at least 84% margin.
