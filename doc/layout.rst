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

The core is about 250 um wide and 280 um tall. The three stage cells are stacked from bottom
to top (trim DAC, CS stage, CG stage), each with a 4 um Metal4 supply rail along its top and
bottom edges. Neighbouring cells overlap on the rail that they share (VDD between the DAC and
the CS stage, VSS between the CS and CG stages). Both supplies run up the right edge as 6 um
Metal5 trunks, to which every rail is tied through a via array, and the core's VDD and VSS
pins sit on the trunks where the load and CS currents enter.

.. code-block:: text

        VDD  ===================================================  |   |
             | cg_stage: C_CG and C_SK grid, replica, mirrors  |  |   |
    RFIN --+-|  M_CG and M_SK in the bottom left corner         |--- OUTP
           | VSS  ============================== D R_L R/3 R/3 R/3 D  VSS  VDD
           +-| cs_stage: C_C array | M_CS and cascode rows    |--- OUTN  trunks
             |  C_P, C_VC, loop mirror, loop pair, start-up   |  |   |
        VDD  ===================================================  |   |
             | trim_dac: unit array with dummies, switches    |  |   |
        VSS  ===================================================  |   |
                 TRIM3..TRIM0, VBP at the left edge

RFIN enters at the left edge on TopMetal1. The C_C array of the CS stage fills the top left of
its cell, with its top plates on TopMetal1 and so directly on RFIN. M_CG and M_SK sit in the
bottom left corner of the CG cell, right above the C_C array, with their RFIN bars facing each
other, and a 2 um TopMetal1 strip about 35 um long joins the two cells' RFIN pads. M_CG carries
RFIN on its inner columns, and its source and drain columns carry Metal2 only at the bar ends
so that the RFIN and OUTP columns do not run side by side on Metal2.

The four load units are drawn by the core script in one row at the right edge, above the
shared VSS rail: a dummy, R_L, the three units of R_L/3 and a dummy. R_L sits at the end so
that OUTP and OUTN need no crossing. OUTP runs on Metal5 from the CG cell into R_L, and OUTN
on 5 um of Metal5 from the cascodes round the right of the row and under it into the three
R_L/3 units.

Matching
--------

- M_CS is drawn as two halves of 16 fingers with its 1/5 replica (6 fingers of the same width
  and length) between them, and a one-finger dummy at each end. The cascode row below repeats
  the same columns. Both halves' cascode nodes are joined on Metal5 across the replica.
- The CS loop's MN1 sits in the middle of its four copies MN2A to MN2D, with a dummy at each
  end, and their cascodes sit above them in the same columns. The loop resistor sits right
  beside the pair, so that its ends and MN1's source share no wiring with other currents.
- The loop mirror's PMOS alternate MP1 and MP2 in a common-centroid order in one N-well.
- The trim DAC's 39 units and eleven dummies sit in two rows of 25 in one N-well. The fixed
  units and the weight-8 and weight-4 groups are placed mirror-symmetrically in each row and
  alternate between the rows, so that each group's centroid lies at the array's centre. The
  weight-2 pair takes the two centre columns, the single weight-1 unit sits one column beside
  the centre, and dummies fill the rest, two beside the edge dummies of each row and three
  beside the centre.
- M_CG and its replica share the finger and length, side by side, and so do M_SK and its
  replica.

Capacitance on RFIN
-------------------

The drawing adds wiring capacitance to RFIN and to the CS gate, which is only a few ohms from
RFIN at 1.5 GHz through C_C. ``signoff extract signoff/nc_core.toml nc_core`` (capacitance
only) gives 103 fF of wiring on RFIN, 127 fF on the CS gate, 68 fF on OUTP and 137 fF on OUTN.
The CG cell alone, extracted the same way, put 35 fF of it between M_CG's RFIN and OUTP
columns, which lowers the input capacitance because OUTP moves in phase with RFIN. The ac
bench prints the pin's conductance and capacitance at 0.2, 1 and 1.5 GHz. No metal runs under
the C_C array.

Supply and substrate
--------------------

Every device has the generator's guard ring, tied to VSS for NMOS and rppd and to VDD for the
PMOS in the stages' N-wells. The start-up pull-up of the CS loop has no ring of its own and sits
in the mirror row's N-well between two rings, within 20 um of a tie. The switch PMOS of the
trim DAC sit in their own N-wells tied to their sources. VSS is the only ground of the core,
so the substrate is one net.

The CS current returns from the M_CS sources through the shared VSS rail and, in parallel, a
TopMetal1 strap straight to the VSS trunk, so that it does not move the rail under the CG
stage's gate capacitors. The CG gate bars of M_CG and its replica are strapped on Metal3
through rows of Via2 and reach C_CG through a via stack to TopMetal1.

Metal widths
------------

The kit allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1 and
0.4 mA a via (Via1 to Via4). The CS current reaches about 8 mA at ff, 85 C and 1.32 V and
code 15, so each M_CS half has 3 um bars with a via array on every column, and OUTN leaves on
5 um of Metal5. The load row draws up to 10 mA from VDD through 5 um of Metal4. Every joint on
the CS and load paths is a via array.
