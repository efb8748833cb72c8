Layout of the core
==================

The noise-cancelling core (``nc_core``: the CG stage, the CS stage and the trim DAC) is the
drawn part of Irinc. ``layout/nc_core.tcl`` draws it in Magic from the kit's device generators
and wires it with explicit straps, using the few drawing procedures in ``layout/draw.tcl``.
Each stage is drawn as its own cell by its own script (``layout/cg_stage.tcl``,
``layout/cs_stage.tcl``, ``layout/trim_dac.tcl``), and the core script stacks the three cells,
draws the load row and the routes between the cells, and labels the ports. ``make layout``
writes ``build/gds/nc_core.gds`` and adds the EXTBlock layer that Magic leaves out around the
rppd bodies (``layout/extblock.py``). ``make layout-plot`` draws ``doc/nc_core_layout.png``.
The bias cell, the test attenuator and the detectors stay schematic, with estimated wire loads
between the blocks in ``cells/irinc.spice``.

.. image:: nc_core_layout.png

Floorplan
---------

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
-------------------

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
--------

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
-------------------

The capacitance-only extraction gives 118 fF of wiring on RFIN (117 fF before the
power-down switches were drawn, unchanged within 0.2 fF when MOFFR became the long hold),
150 fF on the CS gate, 83 fF
on OUTP and 166 fF on OUTN, and 38 fF between RFIN and OUTP. No metal runs under the C_C array.

Metal widths
------------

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
