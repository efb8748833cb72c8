Layout of the core
==================

The noise-cancelling core (``nc_core``: the CG stage, the CS stage and the trim DAC) is the
drawn part of Irinc. ``layout/nc_core.tcl`` draws it in Magic from the kit's device
generators and wires it with explicit straps. ``make layout`` writes ``build/gds/nc_core.gds``.
The bias cell, the test attenuator and the detectors stay schematic, with estimated wire loads
between the blocks in ``cells/irinc.spice``.

Floorplan
---------

The core is three blocks stacked from top to bottom, each drawn as its own cell by its own
script, with a Metal4 VDD rail along its top edge and a Metal4 VSS rail along its bottom edge.
Adjacent blocks share the rail between them, so the supply runs as horizontal Metal4 bands
that are tied together at both ends of the core.

.. code-block:: text

      VDD  ==================================================
           | cg_stage: C_CG, C_SK, replica, M_CG  |  loads  |
   RFIN ---|  M_SK, R_DEG beside RFIN             |  D R R  |---- OUTP
      VSS  ======================================|  R R D  |
   RFIN ---| cs_stage: C_C array, M_CS + cascode  |  (VDD   |---- OUTN
           |  loop, replica, C_VC, C_P, C_OUT     |  on top)|
      VDD  ==================================================
           | trim_dac: unit array with dummies, switches    |
      VSS  ==================================================
                 TRIM3..TRIM0 at the bottom edge

The four load units (R_L and the three units of R_L/3) are drawn by the core's own script in
one row at the right edge, level with the boundary between the CG and CS blocks, so that they
match and so that OUTP and OUTN leave the core side by side with equal wiring.

RFIN enters at the left edge on TopMetal1 and runs down the left side of the core. The C_C
array of the CS stage sits in the top left corner of its block, with its top plates on
TopMetal1 and so directly on RFIN. M_SK and the source of M_CG sit in the bottom left corner
of the CG block, right above the C_C array, so the RFIN route is a single TopMetal1 strip
about 40 um long. OUTP and OUTN leave at the right edge on Metal4 at the same height as their
loads.

Capacitance on RFIN
-------------------

RFIN carries the input devices' own capacitance, which the schematic already holds, and the
drawn additions below. The estimates use the kit's extraction rules and are checked against the
extracted netlist (``nc_core.wiring_fF`` of the signoff run and the ac bench's pin
capacitance).

.. list-table::
   :header-rows: 1

   * - Part
     - Estimate
     - Note
   * - TopMetal1 strip, 40 um by 3 um
     - 2 fF
     - TopMetal1 lies about 5 um above the substrate
   * - C_C top plates
     - under 5 fF
     - shielded by their own Metal5 bottom plates
   * - M_CG source and M_SK drain straps on Metal2 and Metal3
     - 10 fF
     - source columns of M_CG are the inner ones, so RFIN carries 20 of its 41 columns
   * - C_C bottom plates (on the CS gate, not RFIN)
     - about 80 fF
     - Metal5 over the substrate, in series with the 10 pF C_C, so it loads RFIN almost fully

The CS gate is only a few ohms from RFIN at 1.5 GHz through the 10 pF C_C, so the bottom
plates count as input capacitance. The schematic held 100 fF for them and their wiring.

Matching
--------

- M_CS and its 1/5 replica are unit fingers of the same length in one row, with the replica's
  six fingers in the middle of the 32 and a dummy finger at each end. The CS loop's MN1 and
  its four copies MN2A to MN2D are five equal devices in a row, MN1 in the middle, with
  dummies at both ends.
- The trim DAC's 46 PMOS units sit in two rows in one N-well with one dummy unit at each row
  end. The 16 fixed units and the weight-8 and weight-4 groups are spread so that each group's
  centroid lies at the array's centre. The weight-2 and weight-1 groups sit at the centre.
- The CG load R_L and the three R_L/3 units are four equal rppd units side by side in one row,
  with a dummy unit at each end, R_L second from the left, so that the ratio that sets the
  path gains sees one gradient.
- M_CG and its replica MCGR share the same finger and length, with MCGR beside M_CG.

Supply and substrate
--------------------

Every device has the generator's guard ring, tied to VSS for NMOS and rppd and to VDD for
PMOS in the core. The switch PMOS of the trim DAC sit in their own N-wells tied to their
sources. VSS is the only ground of the core, so the substrate is one net.

Metal widths
------------

The kit allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1 and
0.4 mA a via. The CS path carries about 6 mA at code 15, so its drain, source and load straps
are at least 3 um of Metal3 or Metal4 with at least 16 vias at each change of layer. The CG
path carries about 1.3 mA at ss_hot and uses 1 um straps. The supply rails are 4 um of Metal4.
