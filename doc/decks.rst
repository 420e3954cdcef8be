Decks
=====

The decks are Python on klayout.db. Each runs as ``klayout -b -r ambledeck/decks/NAME.py -rd input=FILE`` and as a Python module, and writes a KLayout report database beside a short text summary. None of them is written yet. This page holds the rules they must check, so that the cells drawn before them are drawn to these rules. Every number comes from ambledeck/geometry.py or from the kit's rule values.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - deck
     - rule
     - limit
   * - pitch
     - Height, width a multiple of the pitch, origin, one prBoundary equal to the outline, rails at their place and width. On a macro or block, per placed slice.
     - 3.78 um, 0.96 um, rails 0.44 um
   * - pins
     - Every signal pin has an access point, and every LEF pin is in the layout with the same name, layer and shape, and the reverse. The access points per pin are reported.
     - one access point, two as the goal
   * - bias
     - Each bias net reaches only the terminals listed below. No bias shape touches a rail shape, and no bias Metal2 lies over a rail's Metal1.
     - none allowed
   * - taps
     - LU.a and LU.b measured as the kit measures them.
     - 20 um
   * - gates
     - Every gate is one straight rectangle with GatPoly past Activ on both ends.
     - Gat.c, 0.18 um
   * - lvsbias
     - Throttle W and L and the bias topology match the hand-written schematic.
     - exact
   * - area
     - Unused width between the outermost diffusion and the boundary, beyond half of Act.b, with the part forced by the pitch reported apart.
     - reported only

An access point is a crossing of a vertical track (x = 0.24 + 0.48 k um) and a horizontal track (y = 0.42 k um) inside the pin where a Via1 with its Metal1 and Metal2 enclosures fits. Its Metal2 pad must meet M2.b (0.21 um to every other Metal2 shape, bias tracks included), the Metal2 enclosure of Via1 and M2.d.

Bias terminals
--------------

The mirror's own devices carry the bias nets on more terminals than its diodes, so the bias deck lists every permitted terminal.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - net
     - permitted terminals
   * - VCTRL
     - the gate of the mirror's input NMOS, nothing else
   * - PBIAS
     - gates of PMOS throttle devices, gate and drain of the mirror's diode PMOS, drain of the input NMOS, gate of the copy PMOS
   * - NBIAS
     - gates of NMOS throttle devices, gate and drain of the mirror's diode NMOS, drain of the copy PMOS

In the routed block the bias nets are routed as signals. There they must cross a rail on Metal4 or above, so the rule against bias Metal2 over a rail's Metal1 holds in the slices and in the block alike. The block's flow restricts the bias nets to those layers where they cross a row.
