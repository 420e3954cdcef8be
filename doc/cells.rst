Cells
=====

The slices share the kit's CoreSite rows. Every number below is held once, in ambledeck/geometry.py, which the generators, the lclayout technology and the tests read.

Slice geometry
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - item
     - value
     - reason
   * - height
     - 3.78 um
     - the kit's CoreSite
   * - width
     - a whole number of sites (0.48 um)
     - slices share rows with the kit's cells, which stand on any site, so a one-site gap beside a kit cell can only be closed by a one-site slice
   * - origin and boundary
     - (0, 0), one prBoundary (189/4) equal to the outline
     -
   * - Metal1 rails
     - VSS centred on y = 0, VDD on y = 3.78 um, 0.44 um wide, full width
     - the kit's rails
   * - NWell
     - y = 1.75 um to 4.17 um, 0.24 um past each side
     - the kit's edges, so wells merge with kit cells
   * - pSD
     - y = 1.76 um to 3.60 um, 0.07 um past each side, in every slice
     - the kit's edges. A slice without this band leaves the P+ Activ of its neighbour with 0.175 um of pSD (pSD.c asks 0.18 um).
   * - Activ to the sides
     - at least 0.11 um for P+ and 0.105 um for N+
     - half of Act.b, and for P+ the rest of pSD.c past the band's 0.07 um, so that a slice at a row end is clean alone
   * - pSD under VSS
     - y = -0.18 um to 0.18 um, 0.07 um past each side, in every slice
     - the kit's strip. Without it a kit fill cell between two slices keeps 0.22 um2 of pSD under VSS against the 0.25 um2 of pSD.k.
   * - vertical tracks
     - x = 0.24 + 0.48 k um, Metal2
     -
   * - horizontal tracks
     - y = 0.42 k um, Metal1
     -
   * - bias tracks
     - NBIAS at y = 0.42 um, PBIAS at y = 3.36 um, Metal2, 0.20 um wide, edge to edge, in bias slices only
     - the tracks next to the rails, which the rails spoil for pin access
   * - taps
     - only in amb_tap, amb_biastap and amb_endcap
     - LU.a and LU.b (20 um) set the tap spacing
   * - Metal3
     - only as wiring inside amb_dlyprog_1, an obstruction in its LEF
     - the router's horizontal layer, kept out of every other slice

The tests compare the site, the track pitches, the rails, the NWell band and the pSD band with the kit's LEF and with four cells of the kit's GDS (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_dfrbp_1 and sg13g2_dlygate4sd3_1).

Drawn cells
-----------

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - cell
     - size, um
     - generator
     - reason it is drawn with klayout.db
   * - amb_tap
     - 0.48 x 3.78
     - layout/amb_tap.py
     - It holds no transistor, and lclayout lays out transistor netlists only.
   * - amb_throttle_1
     - 4.32 x 3.78
     - layout/amb_throttle_1.py
     - lclayout cannot draw the bias tracks. It routes Metal2 freely and has no fixed pin track. With the technology before amb_inv_1 it also put pins on its own grid of half a transistor column (0.255 um), off the vertical tracks.
   * - amb_biasmirror
     - 27.84 x 3.78
     - layout/amb_biasmirror.py
     - Its devices are 5 um and 8.5 um long, and lclayout knows one gate length. It also carries the bias tracks and the VCTRL track.
   * - amb_stepdec_1
     - 2.40 x 3.78
     - layout/amb_stepdec_1.py
     - With the technology of the two-site pitch lclayout placed and routed it at 3.84 um, with every pin centred on x = 0.48 k um, halfway between two tracks, so no pin had an access point. With the present technology lclayout routed none of its placement candidates ("Failed to create layout" after about 14 minutes).
   * - amb_holdfix_1
     - 4.80 x 3.78
     - layout/amb_holdfix_1.py
     - With the technology of the two-site pitch lclayout failed its own LVS on it and wrote no layout, because its gate pitch of 0.96 um does not hold the 1.0 um gates. With the present technology an inverter fails at L = 0.70 um already.

   * - amb_tiehi, amb_tielo
     - 1.44 x 3.78
     - layout/amb_tiehi.py, layout/amb_tielo.py
     - lclayout lays each out at 1.44 um, but with its output pin on no crossing of the track grid, so the pins deck finds no access point (``python layout/lclayout_cell.py amb_tiehi cells/amb_tiehi.cdl DIR``, then the pins deck on the result).
   * - amb_fill_1
     - 0.48 x 3.78
     - layout/amb_fill_1.py
     - It holds no transistor.
   * - amb_biastap
     - 0.96 x 3.78
     - layout/amb_biastap.py
     - It holds no transistor.
   * - amb_tapmux4_1
     - 7.68 x 3.78
     - layout/amb_tapmux4_1.py
     - On its schematic lclayout stopped with "Graph has been disconnected by removal of reserved nodes (S1B)". The cell must also leave the bias track rows free of Metal2, because amb_dlyprog_1 runs NBIAS and PBIAS over it.
   * - amb_dlyprog_1
     - 20.64 x 3.78
     - layout/amb_dlyprog_1.py
     - It is tiled from amb_throttle_1 and amb_tapmux4_1, whose generators it calls, and it carries the bias tracks.
   * - amb_endcap
     - 1.44 x 3.78
     - layout/amb_endcap.py
     - Its capacitors are 0.54 um long and lclayout knows one gate length. On its schematic lclayout stops with "Failed to create layout".

amb_inv_1 is not drawn. lclayout lays it out from its schematic (see Plain inverter and lclayout below).

On the one-site pitch every slice is drawn at the least whole number of sites that its diffusion with the side margins needs. The table gives each width before (two-site pitch, commit 03987f9) and after, and the kit's cell of the same job with its width from the kit's LEF. The kit has no throttled stage and no bias mirror, and its shortest delay gate stands beside amb_throttle_1.

.. list-table::
   :header-rows: 1

   * - cell
     - before, um
     - after, um
     - area, um2
     - kit cell
     - kit width, um
     - area against the kit
   * - amb_tap
     - 0.96
     - 0.48
     - 1.81
     - sg13g2_fill_1 (its tap pair)
     - 0.48
     - 1.00
   * - amb_throttle_1
     - 4.80
     - 4.32
     - 16.33
     - sg13g2_dlygate4sd1_1
     - 3.84
     - 1.13
   * - amb_biasmirror
     - 27.84
     - 27.84
     - 105.24
     - none
     -
     -
   * - amb_stepdec_1
     - 2.88
     - 2.40
     - 9.07
     - sg13g2_nor2b_1
     - 2.40
     - 1.00
   * - amb_holdfix_1
     - 4.80
     - 4.80
     - 18.14
     - sg13g2_dlygate4sd3_1
     - 4.32
     - 1.11

amb_holdfix_1 keeps its ten sites because its diffusion runs 4.49 um from the first contact to X, and with 0.11 um at each side for its P+ Activ it needs 4.71 um. amb_biasmirror keeps 58 sites, set by its P row. amb_tap alone fails pSD.k, because its pSD strip under VSS (0.62 x 0.36 um) is 0.223 um2 against 0.25 um2. The kit's sg13g2_fill_1 draws the same strip and fails the same rule alone, and in a row the strip merges with its neighbours'. tests/test_kit_drc.py lists this as a miss.

amb_tap
~~~~~~~

An ntap1 lies under VDD and a ptap1 under VSS, each an Activ strip 0.30 um tall across the full width with a contact on each site centre, as in the kit's cells. The pSD strip under VSS, which every slice has, reaches 0.03 um past the ptap. To LVS both taps are wires, so the schematic has the two ports and no device.

amb_throttle_1
~~~~~~~~~~~~~~

The stage is a throttled inverter followed by a plain inverter (Stepwise Pad Driver in Deep-Submicron Technology, section 3.3), so X follows A after one stage delay. Each throttle sits next to its rail with its source on the rail, and the switch on A sits between the throttle and n1, so the switches carry only the throttle current. Each throttle is two fingers, each a gate of its own, because the narrow-width shift of the threshold depends on the finger width and the mirror is sized for these fingers.

The first strip holds the throttled inverter and the second the plain inverter, 0.21 um apart. From left to right the N strip holds an n2 contact, MNT1, a VSS contact, MNT2, an n2 contact, MNS and the n1 contact. The P strip has the same order with p1, MPT1, VDD, MPT2, p1, MPS and n1. The two n2 contacts are joined by a Metal1 bar above the N strip, and the two p1 contacts by a bar below the P strip. Each throttle finger has its own gate contact near its rail and reaches its bias track through Via1 and a short Metal2 drop, so no bias poly runs under a rail strap. The gate on A and the inverter gate each cross both strips.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - shape, um
     - track crossings in the pin
   * - A
     - Metal1
     - pad 1.535 to 2.730 at y = 1.575 to 1.785
     - x = 1.68 and 2.16 um on y = 1.68 um
   * - X
     - Metal1
     - drain strap at x = 3.93 to 4.09, y = 0.845 to 2.960, with a flag to x = 4.185 from y = 1.115 to 2.245
     - y = 1.26, 1.68 and 2.10 um on x = 4.08 um
   * - NBIAS, PBIAS
     - Metal2
     - edge-to-edge tracks at y = 0.42 and 3.36 um, with a drop to each throttle gate
     -
   * - VDD, VSS
     - Metal1
     - rails
     -

The finger counts and every W and L are constants at the top of the generator. On the two-site pitch, with one or three fingers per throttle, the generator gave slices of 3.84 um and 5.76 um. Both passed drc, lvs, lef, abutment, pex and original in sign-off runs made while the stage was drawn, before the inverter was resized to its final widths. On the one-site pitch X sits on a track only where that costs no site. At 4.32 um its drain contact lies 0.07 um left of the track x = 4.08 um, and a Metal1 flag reaches the track.

A strip narrower than one contact with its Activ enclosure (0.30 um) is widened to 0.30 um around each contact, and its gates then stand 0.07 um (Gat.d) clear of the widened Activ. The generator checks its own limits: an N strip ends 0.31 um below the NWell, a P strip starts 0.31 um inside it, and each bias via clears the contact beside it.

amb_biasmirror
~~~~~~~~~~~~~~

VCTRL drives the gate of the input device MNR, whose drain current flows from the PMOS diode MPD and sets PBIAS. MPC copies that current into the NMOS diode MND, which sets NBIAS. NBIAS carries two MOS capacitors, MCN1 (PMOS, source, drain and body on VDD) and MCN2 (NMOS, on VSS). PBIAS has no capacitor, because the gates of MPD and MPC already hold it within the 5 % of the held-bias row (see below).

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain, gate, source
     - W / L, um
     - fingers
   * - MNR
     - sg13_lv_nmos
     - PBIAS, VCTRL, VSS
     - 0.15 / 8.5
     - 1
   * - MPD
     - sg13_lv_pmos
     - PBIAS, PBIAS, VDD
     - 1.375 / 5
     - 2 (0.69 and 0.685)
   * - MPC
     - sg13_lv_pmos
     - NBIAS, PBIAS, VDD
     - 1.025 / 5
     - 1
   * - MND
     - sg13_lv_nmos
     - NBIAS, NBIAS, VSS
     - 0.64 / 5
     - 1
   * - MCN1
     - sg13_lv_pmos
     - VDD, NBIAS, VDD
     - 2.0 / 5
     - 2
   * - MCN2
     - sg13_lv_nmos
     - VSS, NBIAS, VSS
     - 1.6 / 5
     - 2

Each row is one diffusion strip with shared columns. The N row holds MNR, the two MCN2 fingers and MND, and the P row the two MCN1 fingers, the two MPD fingers and MPC. The implant rules limit the fingers. pSD.i keeps 0.30 um of pSD around each PMOS gate, so a PMOS finger is at most 1.24 um, and pSD.j keeps NMOS gates 0.30 um from the pSD strip under VSS, so an NMOS finger is at most 0.85 um. The P row sets the width (27.41 um of strip). With two amb_throttle_1 the bias run between two amb_tap is 36.48 um, inside the 38 um that keeps every device within 20 um of a tap.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - shape, um
   * - VCTRL
     - Metal2
     - 3.935 to 4.705 at y = 1.58 to 1.78, over the tracks x = 4.08 and 4.56, clear of both sides
   * - NBIAS, PBIAS
     - Metal2
     - edge-to-edge tracks at y = 0.42 and 3.36 um, with risers to the gates and drains
   * - VDD, VSS
     - Metal1
     - rails

VCTRL reaches only the gate of MNR. The generator reads a device table of total W, L and finger count, and places each row in the order that gives the shortest strips. The extraction of the drawn cell adds 10.6 fF to NBIAS and 8.0 fF to PBIAS.

amb_tiehi
~~~~~~~~~

HI is held at VDD by the PMOS MP, whose gate n is held low by the diode-connected NMOS MN, so no gate is tied to a rail. With HI open the only static path runs through the gate oxide of MP into n and down through MN. n settles a little above VSS, and the Liberty gives 14.3 pW of leakage at tt and 5.1 pW at ss.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain, gate, source
     - W / L, um
     - reason
   * - MP
     - sg13_lv_pmos
     - HI, n, VDD
     - 1.12 / 0.13
     - the PMOS of sg13g2_inv_1, so that a net of tied inputs recovers from a coupled glitch as fast as a net driven by that inverter
   * - MN
     - sg13_lv_nmos
     - n, n, VSS
     - 0.30 / 0.13
     - the least width that holds a contact without widening the strip. It carries only the gate leakage of MP.

One gate crosses both strips, as in an inverter, with the rail contacts left of it and the drains against the right side. The gate contact sits on a poly pad that reaches from the gate to the drain column 0.14 um (Cnt.e) above the N strip, and the drain strap of MN runs up to it. HI is the drain strap of MP, widened over the track x = 1.20 um and stopped 0.18 um above the strap of n. The cell is three sites wide (1.44 um against 1.92 um for sg13g2_tiehi) and has no Via1 and no Metal2. The Liberty gives HI the function 1, no timing arc and no capacitance, and one leakage state with no condition.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - shape, um
     - track crossings in the pin
   * - HI
     - Metal1
     - strap 1.095 to 1.305 at y = 1.31 to 3.21
     - y = 1.68, 2.10, 2.52 and 2.94 um on x = 1.20 um
   * - VDD, VSS
     - Metal1
     - rails
     -

amb_tielo
~~~~~~~~~

LO is held at VSS by the NMOS MN, whose gate p is held high by the diode-connected PMOS MP. p settles a little below VDD, and the Liberty gives 17.5 pW of leakage at tt and 3.9 pW at ss. The layout is that of amb_tiehi with the roles of the strips exchanged and is drawn by the same function (layout/amb_tiehi.py). The gate contact sits 0.14 um below the P strip, and LO is the drain strap of MN.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain, gate, source
     - W / L, um
     - reason
   * - MN
     - sg13_lv_nmos
     - LO, p, VSS
     - 0.74 / 0.13
     - the NMOS of sg13g2_inv_1, for the reason given for MP of amb_tiehi
   * - MP
     - sg13_lv_pmos
     - p, p, VDD
     - 0.30 / 0.13
     - the least width that holds a contact without widening the strip. It carries only the gate leakage of MN.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - shape, um
     - track crossings in the pin
   * - LO
     - Metal1
     - strap 1.095 to 1.305 at y = 0.55 to 2.47
     - y = 0.84, 1.26, 1.68 and 2.10 um on x = 1.20 um
   * - VDD, VSS
     - Metal1
     - rails
     -

amb_fill_1
~~~~~~~~~~

amb_fill_1 is one site (0.48 x 3.78 um) of the frame that every slice draws: the two rails, the NWell band, the pSD band and the pSD strip under VSS. It holds no Activ, GatPoly, contact, Metal2 or device, so the filler can place it after routing without touching a routed wire. It is not a tap, and the row's taps come from amb_tap and amb_endcap. The kit's sg13g2_fill_1 is as wide but holds a tap pair under its rails. The schematic has the two ports and no device.

Alone it fails pSD.k, as amb_tap and sg13g2_fill_1 do, because its strip under VSS is 0.62 x 0.36 um (0.223 um2 against 0.25 um2). In a row the strip merges with its neighbours', and tests/test_kit_drc.py lists the lone case as a miss.

The kit's maximal deck (run_drc.py without a table) judges amb_fill_1 between two copies of each cell that a row may hold beside it: the routed block's kit cells (sg13g2_and2_1, sg13g2_or2_1, sg13g2_buf_1, sg13g2_fill_2, sg13g2_fill_4 and sg13g2_fill_8), sg13g2_inv_1 and sg13g2_fill_1, and every slice. Cells on the two sides of a one-site fill stand at least 0.66 um apart, past every spacing rule, so each side of the fill is judged against each neighbour rather than every pair. Each neighbour stands upright and mirrored left to right, each row has amb_tap at both ends, and the rows are stacked on shared rails with every other row mirrored about its rail, as in a placed block. amb_biasmirror and amb_dlyprog_1 stand once per row, because two of either side by side keep devices over 20 um from either tap. The same run places each cell between two amb_endcap in all eight orientations. On the 252 rows it finds nothing (tests/test_kit_drc.py, run in this project's test step). With the fill's pSD drawn out of the generator, an earlier form of the test that judged every ordered pair failed with 37 findings of pSD.k.

amb_endcap
~~~~~~~~~~

The rules of the kit's deck below act at the side of a row. Every slice and amb_tap meet them at both sides, with the values of the kit's rule file:

.. list-table::
   :header-rows: 1

   * - rule
     - value, um
     - at a row end of slices
   * - NW.e, NWell enclosure of an ntap
     - 0.24
     - the NWell ends 0.24 um past the side, and a tap's N+ strip runs to the side
   * - NW.c, NWell enclosure of P+ Activ
     - 0.31
     - P+ Activ keeps 0.11 um from the side, so 0.35 um
   * - NW.d, NWell to N+ Activ
     - 0.31
     - N+ Activ ends at y = 1.44 um or lower, and the well end adds no N+ Activ
   * - NW.f, NWell to a P+ substrate tie
     - 0.24
     - the ptap ends at y = 0.15 um, 1.60 um below the NWell
   * - pSD.c, pSD enclosure of P+ Activ in NWell
     - 0.18
     - the band reaches 0.07 um past the side and P+ Activ keeps 0.11 um
   * - pSD.c1, pSD enclosure of P+ Activ in PWell
     - 0.03
     - the strip under VSS reaches 0.07 um past the ptap's end
   * - LU.a, LU.b
     - 20
     - a tap pair at the row end
   * - NW.b1, PWell between NWells of different nets
     - 1.8
     - the NWell reaches 0.24 um past the row end, as in the kit's cells, so a well of another supply keeps 2.04 um from the boundary. This is placement, not a cell at the row end.

The deck has no rule on dummy gates or diffusion at a row end, and no well rule beyond these. Its die-edge rules (Seal.a to Seal.f) govern the seal ring's own rings and the passivation outside it, not the cells inside. A routed block of ``make block`` with amb_tap as tapcell's end cap at each of its eight row ends (mirrored at the right end) passed signoff's routed check with no violation of the kit's DRC, before amb_endcap took that place. A row end of slices therefore needs only a tap.

amb_endcap is that tap pair with decoupling capacitance between the rails. An ntap1 lies under VDD and a ptap1 under VSS, as in amb_tap. Between them an NMOS capacitor has its gate on VDD and its source, drain and body on VSS, and a PMOS capacitor has its gate on VSS and its source, drain and body on VDD, the topology of sg13g2_decap_4 and sg13g2_decap_8 in the kit's CDL. The pSD band and the strip under VSS run across the full width and 0.07 um past each side, so the P+ Activ of a neighbour 0.11 um from its side keeps pSD.c.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain, gate, source, body
     - W / L, um
   * - MNC
     - sg13_lv_nmos
     - VSS, VDD, VSS, VSS
     - 0.83 / 0.54
   * - MPC
     - sg13_lv_pmos
     - VDD, VSS, VDD, VDD
     - 1.24 / 0.54

Each capacitor is one gate across its strip between two contact columns. With 0.11 um of Activ margin at each side, a contacted diffusion (0.30 um) on each side of the gate and Cnt.f (0.11 um) to the gate, a gate of Gat.a (0.13 um) needs 1.17 um, so the cell is three sites (1.44 um) and the gate is 0.54 um long. Two sites would leave 0.06 um for the gate. The P strip fills the band that pSD.i and NW.c allow (y = 2.06 um to 3.30 um). The N strip starts 0.30 um above the strip under VSS (pSD.j) and ends at y = 1.31 um, below the 1.44 um of NW.d. The two gate contacts sit between the strips, the NMOS one over its strip at the right and the PMOS one under its strip at the left, and their pads keep Gat.b (0.18 um) from the other gate, corner to corner. Each gate contact joins the Metal1 of the other type's diffusion column above or below it, so the NMOS gate reaches VDD and the PMOS gate VSS without a crossing.

char/decap.py runs ngspice on the netlists that ``signoff extract signoff/ambledeck.toml amb_endcap sg13g2_decap_4`` writes, with the kit's corner models at tt (1.20 V, 25 C) and ss (1.08 V, 125 C). The supply sits at its DC level with a small AC signal at 1 MHz on it, and the capacitance between the rails is the imaginary part of the supply current over 2 pi f. The leakage is the DC power that the supply delivers at the operating point. ``build/venv/bin/python char/decap.py`` (after ``make cells`` and the extraction) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - width, um
     - capacitance, fF
     - per um of width, fF
     - leakage, pW
   * - tt
     - amb_endcap
     - 1.44
     - 13.90
     - 9.65
     - 350.8
   * - tt
     - sg13g2_decap_4
     - 1.92
     - 18.02
     - 9.39
     - 392.7
   * - ss
     - amb_endcap
     - 1.44
     - 13.26
     - 9.21
     - 83.5
   * - ss
     - sg13g2_decap_4
     - 1.92
     - 17.21
     - 8.97
     - 97.7

The extracted netlists hold 0.72 fF (amb_endcap) and 0.98 fF (sg13g2_decap_4) of wiring between the rails. As a hand check the script also prints the gate-oxide estimate, Cox W L of each capacitor plus that wiring, with Cox = 3.9 e0 / toxo from the kit's PSP cards (toxo 2.2404 nm for sg13_lv_nmos and 1.9704 nm for sg13_lv_pmos at tt, so 15.41 and 17.53 fF/um2, and 4 % thicker at ss). The estimate is 19.4 fF for amb_endcap and 25.0 fF for sg13g2_decap_4 at tt, and the simulated figure is 0.71 to 0.72 of it for both cells at both corners. tests/test_decap.py holds the ratio between 0.6 and 0.95 on the schematics, so a factor of 2 in either direction fails. The same tests put a plain 10 fF capacitor and 1.2 GOhm resistor in place of the cell, which must give 10.00 fF and V2/R, and check the AC figure against the charge of a 10 mV step on the supply. On the kit's own netlist of sg13g2_decap_4 they hold the script's leakage within 1 % of the kit's Liberty, which gives 395.59 pW at tt (sg13g2_stdcell_typ_1p20V_25C) and 98.643 pW at ss (sg13g2_stdcell_slow_1p08V_125C).

``make char`` gives amb_endcap one leakage state with no condition, from the same operating point (350.817 pW at tt and 83.4865 pW at ss), beside its area. char/characterise.py takes leakage of every cell whose extracted netlist holds a device, except amb_biasmirror, whose current is already the leakage of each amb_throttle_1. amb_tap and amb_fill_1 hold no device and carry no leakage.

amb_biastap
~~~~~~~~~~~

amb_biastap is the tap pair of amb_tap with the NBIAS and PBIAS tracks drawn across it, so that a tap can stand inside a bias run. The slices of a bias run join their bias nets by abutment, and amb_tap, which carries no track, would cut them. Every device must lie within 20 um of a tap (LU.a and LU.b), so a run may be 38 um long from one tap to the next, and amb_biasmirror with two amb_throttle_1 already takes 36.48 um. A longer run on the same bias nets is therefore split by amb_biastap (design review, A4). The generator draws the frame and the two taps with the same function as amb_tap and adds both tracks as Metal2 pins from side to side, so they join the tracks of the bias slices on either side. To LVS the taps are wires, so the schematic has the four ports and no device.

The cell is two sites wide (0.96 x 3.78 um). Between two amb_tap, where signoff's drc item judges it, or beside any cell without tracks, each track is a Metal2 shape of its own and must meet Mn.d (0.144 um2). One site gives 0.096 um2, and the kit's maximal deck found M2.d on both tracks of a one-site version alone, besides pSD.k on its strip under VSS. At two sites each track is 0.192 um2, and the cell alone is clean.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - shape, um
     - direction
   * - NBIAS
     - Metal2
     - x = 0 to 0.96, y = 0.32 to 0.52
     - input
   * - PBIAS
     - Metal2
     - x = 0 to 0.96, y = 3.26 to 3.46
     - input
   * - VDD, VSS
     - Metal1
     - rails
     - inout

NBIAS and PBIAS are inputs, as on amb_throttle_1, because amb_biasmirror drives both nets. The Liberty gives them no capacitance, no arc and no leakage, and signoff/ambledeck.toml leaves both open as bias ports. The extracted netlist holds about 0.1 fF of wiring on each track. The pins deck and OpenROAD both find two access points on each pin.

The kit's maximal deck and the taps deck judged three rows built by layout/row.py (tests/test_kit_drc.py and tests/test_decks_taps.py):

.. list-table::
   :header-rows: 1

   * - row
     - run between taps, um
     - kit's deck
     - taps deck
   * - amb_tap, amb_biasmirror, amb_throttle_1, amb_biastap, amb_throttle_1, amb_tap
     - 32.16 and 4.32
     - clean
     - pass
   * - amb_tap, amb_biasmirror, two amb_throttle_1, amb_biastap, three amb_throttle_1, amb_tap
     - 36.48 and 12.96
     - clean
     - pass
   * - amb_tap, amb_biasmirror, five amb_throttle_1, amb_tap
     - 49.44
     - LU.a, 2 markers
     - LU.a, 2 markers

amb_tapmux4_1
~~~~~~~~~~~~~

amb_tapmux4_1 gives X = D[S1 S0] in two levels of clocked inverters. In the first level, S0 enables one of D0 and D1 onto node low and one of D2 and D3 onto node high. In the second level, S1 enables low or high onto X. Each data input passes exactly one clocked inverter of each level, so the four paths from D to X are the same circuit, and their delays differ only by wiring. S0 and S1 are inverted inside the cell. Every device is 0.70 um (PMOS) or 0.42 um (NMOS) wide and 0.13 um long, chosen by char/size_tapmux.py, which runs the tapmux_spread bench on the schematic, on variants and on the kit's sg13g2_mux4_1.

The cell draws no Metal2 on the bias track rows (y = 0.42 um and 3.36 um), so amb_dlyprog_1 can carry NBIAS and PBIAS over it. Its poly bars keep clear of the tap strips of the rows beside it.

.. list-table::
   :header-rows: 1

   * - port
     - direction
   * - D0, D1, D2, D3
     - input
   * - S0, S1
     - input
   * - X
     - output
   * - VDD, VSS
     - supply

The benches/tapmux_spread.sp bench times each D input to X at its own code, on the extracted cell with 0.1 ns inputs and 5 fF, and the project's row tapmux_spread holds the greatest less the least of the worse edges to at most 10 ps at tt. The Liberty of commit 4c0d0f5 gives 7.0 ps from D1 (182.7 ps) to D2 (189.7 ps) on the slower edge at the same point. The Liberty tables give the D arcs at their own select code and the select arcs with one data input high, as when-conditions. The mux is characterised in a 4 ns window, against 12 ns for the other cells, because its slowest edge at any grid point ends 2.5 ns after the input starts (1.215 ns of delay and transition at ss). With the 12 ns window its twelve arcs made ``make views`` take 55 core-minutes, and with 4 ns the whole characterisation took 31. The mux and amb_dlyprog_1 also take a largest transient step of 5 ps against 2 ps for the other cells, which moved no delay of either cell by more than 0.2 % and no transition by more than 0.4 ps. With both cells, ``make views`` on commit c82db73, held to six cores, took 38.4 core-minutes of CPU time. With the 2 ps step, the simulations of the characterisation in the CI run of commit f3f23a9 add up to about 76 minutes, summed from the time each took.

``python3 char/compare_kit.py`` on the Liberty of commit 4c0d0f5 compares it with sg13g2_mux4_1 at 0.1 ns and 5 fF (tt):

.. list-table::
   :header-rows: 1

   * - figure
     - amb_tapmux4_1
     - sg13g2_mux4_1
   * - width, um (area, um2)
     - 7.68 (29.03)
     - 10.08 (38.10)
   * - D to X, slower edge, ps
     - 182.7 to 189.7
     - 207.3 to 217.8
   * - S0 to X, S1 to X, slower edge, ps
     - 236.4, 149.4
     - 250.0, 156.8
   * - output transition, rise / fall, ps
     - 99 to 100 / 82 to 83
     - 41 to 43 / 43 to 45
   * - input capacitance, fF
     - D 1.93 to 2.19, S0 6.21, S1 3.76
     - A 2.76 to 2.84, S0 8.25, S1 5.02
   * - leakage, pW
     - 227.8
     - 465.0

The mux is 0.76 times the kit's area and faster from D to X at this point. Its output is a clocked inverter, not a buffer, so its transitions are about twice the kit's, and its delay grows faster with load.

Throttle stage sizing
---------------------

One amb_throttle_1 makes one step (design review N1). The stage and the mirror are sized together by char/size_throttle.py, which runs the project's benches (benches/) on the hand-written schematics, with the wiring of the drawn stage added (0.77 fF on n1 and 0.37 fF on X, from the netlist that ``signoff extract`` writes) and the kit's models at tt and ss. The same benches are judged by ``signoff run`` on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - bench
     - circuit
     - figures
   * - throttle_sweep
     - a driver stage, two stages under test on one mirror and a load stage, 1 fF of wiring on each stage output, VCTRL from 0.50 V to 1.00 V in 0.05 V steps. Driver and load have a mirror of their own, so the mirror under test carries two stages as in the control unit.
     - fall_ratio_min, tuning_range, mismatch_pct (worst of the two stages), rise_range and fall_range (each edge at 0.50 V over the same edge at 1.00 V), step_fast_ns (slower edge at 1.00 V), step_slow_ns (faster edge at 0.50 V), tplh and tphl of the first stage at each point
   * - mirror
     - the mirror with throttle replicas behind closed switches, drains at VDD/2, sized as in the stage
     - current_mismatch_pct over the range, supply_ua at 1.00 V
   * - throttle_held
     - the two stages on the mirror and a copy of them whose bias comes from an idle mirror through unity-gain sources, at VCTRL 0.50 V
     - held_pct (each edge of each stage against its held twin), stage_pct, the bias deviations nbias_mv and pbias_mv
   * - throttle_mismatch
     - as throttle_sweep at VCTRL 0.50 V only, one sample of the kit's mismatch models per run
     - mismatch_pct
   * - throttle_settle
     - VDD and VCTRL ramp together from zero to 0.50 V in 1 us, then VCTRL steps to 1.00 V at 4 us and back at 7 us. The input is static in each 2 us window and pulses at its end.
     - settle_start_ns, settle_up_ns and settle_down_ns (last time either bias is more than 1 mV from its value at the end of the window), the stage delays after each window

In every bench a rising X after a rising A (tplh) is the edge that the N throttle makes by pulling n1 down, and tphl the edge of the P throttle.

Circuit
~~~~~~~

MPT1 and MPT2 connect VDD to p1 and MPS connects p1 to n1. MNS connects n1 to n2, and MNT1 and MNT2 connect n2 to VSS. MPI and MNI restore the edge from n1 to X. A rising VCTRL raises both throttle currents and shortens the delay.

======  ===============  ==================  ===========  ======
Device  Cell             Role                W (um)       L (um)
======  ===============  ==================  ===========  ======
MPT     amb_throttle_1   P throttle          2 x 0.15     0.30
MPS     amb_throttle_1   P switch            0.15         0.13
MNS     amb_throttle_1   N switch            0.15         0.13
MNT     amb_throttle_1   N throttle          2 x 0.30     0.70
MPI     amb_throttle_1   inverter            0.40         0.13
MNI     amb_throttle_1   inverter            0.45         0.13
MNR     amb_biasmirror   VCTRL input         0.15         8.5
MPD     amb_biasmirror   P diode             1.375        5.0
MPC     amb_biasmirror   copy                1.025        5.0
MND     amb_biasmirror   N diode             0.64         5.0
MCN1    amb_biasmirror   NBIAS capacitor     2.0          5.0
MCN2    amb_biasmirror   NBIAS capacitor     1.6          5.0
======  ===============  ==================  ===========  ======

Hand calculation
~~~~~~~~~~~~~~~~

The stage delay is the time that the throttle current I needs to move n1 from where the switch leaves it to the threshold of the inverter, plus the inverter delay. By tests/test_hand_checks.py, n1 carries 2.4 fF, the closing switch shares charge with n2 or p1 so that n1 starts about 0.13 V from its rail, the inverter switches at 0.58 V and adds about 0.18 ns. A swing of 0.49 V then takes 1.2 fC, so the fast step of 0.40 ns needs about 5 uA in each throttle at VCTRL 1.00 V, and the slow step of 2.0 ns allows at most about 0.65 uA at 0.50 V. The sized stage has 5.1 uA (N) and 5.5 uA (P) in the replicas of the mirror bench at 1.00 V and 0.70 uA and 0.68 uA at 0.50 V (tt), and takes 0.39 ns and 2.3 ns before layout. The estimate is 20 % short at the slow end. The throttle currents rise 7.3 and 8.0 times over the range while each edge's delay rises about 6 times, because the inverter delay does not scale, and each edge must still rise 5.5 times at tt and 5 times at ss (review T3).

The throttles follow the mirror at a fixed multiple. MPD carries the current of MNR, and the two P fingers of 0.15/0.30 um see its gate voltage. The narrow, short fingers have a higher threshold than the wide, long diode at low gate drive, so the P throttle current rises faster over the range than the current of MNR (review T1). The N side does the same with MND against fingers of 0.30/0.70 um. At VCTRL 1.00 V (tt) the operating point that the sizing run prints gives 1.67 uA in MNR and 1.28 uA in MPC, so M is about 3.3 for P and 4.0 for N.

The area fixes the rest. The first mirror of the plan (MPD 2.75/5 um) takes 37.44 um when drawn, so it cannot stand with two stages within 38 um of tap run. Halving the widths of MPD, MPC and MND halves the mirror at the same current density in the diodes, so the headroom of MNR and the finger-against-diode balance stay as they were, and a longer MNR halves the reference current. MNR at 8.5 um then sets the currents between the two step rows. MND at 0.64 um balances the N and P replica currents over the range, and MPI and MNI set the threshold of the inverter so that tplh and tphl agree at VCTRL 0.50 V.

Each switching edge moves charge into the throttle gates. The N fingers have four times the gate area of the P fingers, so NBIAS moves most, and the held-bias row needs capacitance on NBIAS only. With MND, they give it 209 fF of gate capacitance at VCTRL 0.50 V (tt). The PMOS capacitor is fully inverted at every NBIAS, and the NMOS one, partly depleted at the low end, uses the room that the N row has left.

Simulated figures
~~~~~~~~~~~~~~~~~

The tables below were made with ``python3 char/size_throttle.py --tradeoff --samples 30`` from the repository root, on the schematics with the wiring above. The first gives tplh and tphl of the first stage under test.

::

   ====== ===== ====== ====== =====
   corner VCTRL tplh   tphl   mism
   \      V     ns     ns     %
   ====== ===== ====== ====== =====
   tt      0.50  2.335  2.422   3.7
   tt      0.55  1.692  1.726   2.0
   tt      0.60  1.284  1.294   0.8
   tt      0.65  1.012  1.011   0.1
   tt      0.70  0.823  0.817   0.8
   tt      0.75  0.688  0.679   1.3
   tt      0.80  0.588  0.577   1.7
   tt      0.85  0.513  0.502   2.1
   tt      0.90  0.458  0.448   2.3
   tt      0.95  0.418  0.408   2.4
   tt      1.00  0.389  0.379   2.5
   ss      0.50  3.920  4.155   5.8
   ss      0.55  2.884  3.030   4.9
   ss      0.60  2.207  2.303   4.3
   ss      0.65  1.746  1.815   3.9
   ss      0.70  1.422  1.474   3.6
   ss      0.75  1.189  1.230   3.3
   ss      0.80  1.022  1.056   3.2
   ss      0.85  0.903  0.933   3.2
   ss      0.90  0.817  0.844   3.2
   ss      0.95  0.753  0.778   3.2
   ss      1.00  0.703  0.727   3.3
   ====== ===== ====== ====== =====

The figures of every bench, with the limits of the rows that judge them, are these.

::

   ================ ==================== ======= ======= ========
   bench            figure               tt      ss      limit
   ================ ==================== ======= ======= ========
   throttle_sweep   fall_ratio_min         1.076   1.070 >= 1.01 tt/ss
   throttle_sweep   tuning_range           6.157   5.618 >= 5 tt/ss
   throttle_sweep   mismatch_pct           4.264   6.305 <= 10 tt/ss
   throttle_sweep   rise_range             5.969   5.546 >= 5.5 tt, >= 5 ss
   throttle_sweep   fall_range             6.348   5.688 >= 5.5 tt, >= 5 ss
   throttle_sweep   step_fast_ns           0.389   0.727 <= 0.4 tt
   throttle_sweep   step_slow_ns           2.296   3.866 >= 2 tt
   throttle_held    held_pct               3.711   2.890 <= 5 tt/ss
   throttle_held    stage_pct              1.584   1.232 none
   throttle_held    nbias_mv               2.424   2.134 none
   throttle_held    pbias_mv               2.301   2.038 none
   mirror           current_mismatch_pct   5.998   3.255 <= 10 tt/ss
   mirror           supply_ua              2.953   1.631 <= 6.7 tt/ss
   mirror           throttle_ua            5.143   2.512 none
   mirror           throttle_low_ua        0.702   0.361 none
   mirror           p_throttle_ua          5.461   2.528 none
   mirror           p_throttle_low_ua      0.680   0.350 none
   throttle_settle  settle_start_ns      168.500 317.500 <= 1000 tt/ss
   throttle_settle  settle_up_ns         141.200 243.200 <= 1000 tt/ss
   throttle_settle  settle_down_ns       296.952 501.200 <= 1000 tt/ss
   throttle_settle  start_rise_ns          2.316   4.107 <= 10 tt/ss
   throttle_settle  start_fall_ns          2.418   4.200 none
   ================ ==================== ======= ======= ========

The run also prints the operating point of the mirror.

::

   mirror at VCTRL 0.50 V, tt: mnr_ua 0.3, mpc_ua 0.233, mnd_gm_us 3.53, nbias_ff 209, nbias_v 0.302, pbias_v 0.713
   mirror at VCTRL 1.00 V, tt: mnr_ua 1.67, mpc_ua 1.28, mnd_gm_us 10, nbias_ff 229, nbias_v 0.456, pbias_v 0.489

Post-layout, ``signoff run signoff/ambledeck.toml`` judged the same benches on the netlists that it extracts from the drawn cells. The figures below come from the clean-clone CI run of commit 27f728f (.ci/run, 8 cores), whose sign-off gave the same values as the run made while sizing.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - tt
     - ss
     - limit
   * - delay_falls_with_vctrl
     - fall_ratio_min
     - 1.076
     - 1.068
     - at least 1.01
   * - tuning_range
     - tuning_range
     - 6.00
     - 5.34
     - at least 5
   * - rise_fall_mismatch
     - mismatch_pct
     - 5.5 %
     - 1.0 %
     - at most 10 %
   * - bias_match
     - current_mismatch_pct
     - 5.9 %
     - 3.5 %
     - at most 10 %
   * - mirror_current
     - supply_ua
     - 2.89 uA
     - 1.61 uA
     - at most 6.7 uA
   * - stage_step_fast
     - step_fast_ns
     - 0.369 ns
     -
     - at most 0.40 ns
   * - stage_step_slow
     - step_slow_ns
     - 2.13 ns
     -
     - at least 2.0 ns
   * - rise_range_tt, rise_range_ss
     - rise_range
     - 5.87
     - 5.32
     - 5.5 (tt), 5 (ss)
   * - fall_range_tt, fall_range_ss
     - fall_range
     - 6.14
     - 5.35
     - 5.5 (tt), 5 (ss)
   * - held_bias
     - held_pct
     - 4.2 %
     - 3.3 %
     - at most 5 %
   * - settle_start, settle_up, settle_down
     - settle times
     - 196, 152, 325 ns
     - 357, 262, 544 ns
     - at most 1000 ns
   * - start_switch
     - start_rise_ns
     - 2.15 ns
     - 3.70 ns
     - at most 10 ns
   * - mismatch_sampled
     - mismatch_pct, 30 samples
     - 39.9 % worst
     -
     - at most 10 %, missed

These rows hold at the load of the throttle_sweep bench, one stage and 1 fF of wiring on each output. With the control unit's fan-out on D1 and D2, as in the routed block, the stage misses the rise and fall mismatch row and the 0.40 ns step at the fast end of the VCTRL range, and the tuning range at ss.

The extracted stage is faster than the schematic with wiring (0.369 ns against 0.389 ns at the fast end), because the extraction gives the shared drains their drawn junction areas.

Start-up and settling
~~~~~~~~~~~~~~~~~~~~~

After VDD and VCTRL ramp up together, both bias nets are within 1 mV of their final values 196 ns after the ramp at tt and 357 ns at ss, and the stage then switches with the delay of a settled one. A VCTRL step from 0.50 V to 1.00 V settles in 152 ns (tt) and 262 ns (ss), and the step back, to the lower current, in 325 ns and 544 ns. These figures come from the extracted netlists in the sign-off run of commit 27f728f. MND has a transconductance of 3.5 uS at VCTRL 0.50 V (tt, from the sizing run's operating point), so the 209 fF on NBIAS settle with a time constant of about 60 ns, and the 154 mV that NBIAS moves between the two ends of the range take five time constants to come within 1 mV.

Mismatch
~~~~~~~~

The throttles run at 0.7 uA to 5.5 uA, in weak inversion at the low end, with fingers of 0.045 um2 (P) and 0.21 um2 (N), so their currents follow the threshold mismatch of single fingers. Over 30 samples of the kit's mismatch models at VCTRL 0.50 V and tt, the sign-off run of commit 27f728f gave a rise and fall mismatch of 16.6 % on average with a standard deviation of 9.6 %, 39.9 % at worst, and 21 samples over 10 %. The sizing run above gave 17.7 %, 8.8 %, 43.6 % and 24 samples on the schematics. The row stays open. On the one-site layout the sign-off run in the clean-clone CI of commit 05a388e gave 19.6 % on average, a standard deviation of 8.4 %, 42.0 % at worst and 27 samples over 10 %, while the nominal rise and fall mismatch stayed at 5.5 % (tt). Why the samples moved was not examined. The spread falls with the square root of the gate area, so meeting it needs roughly sixteen times the area in every throttle finger, which the slice height and the tap run do not allow with this architecture.

Trade-off
~~~~~~~~~

The trade-off table of the sizing run above compares the final sizes with the plan's first point (mirror input 0.15/5 um, diodes 2.75/5, 2.05/5 and 1.4/5 um, a 4/2 um capacitor of the other type on each bias net, the first inverter of 0.30 and 0.15 um), with the same mirror and its N diode at 1.20 um, with the input 9 um long and the inverter of 0.30 and 0.45 um, and with the final sizes but no capacitors. The plan's point balances the edges at the cost of the replica currents, its N diode at 1.20 um balances the currents at the cost of the edges, and its mirror is 37.44 um wide when drawn, too wide for the tap run in either case. The longer input with the other inverter misses the fast step and the mismatch row at tt, and without capacitors the held-bias row and the mismatch row are missed. Range is the tuning range, mism the rise and fall mismatch, match the N and P current mismatch, held the held-bias figure, fast and slow the step figures at tt, and Imir the mirror current at tt.

::

   ================================ ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
   point                            range       mism %      match %     held %      fast  slow  Imir
                                    tt    ss    tt    ss    tt    ss    tt    ss    ns    ns    uA
   ================================ ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
   these sizes                       6.16  5.62  4.26  6.31  6.00  3.25  3.71  2.89 0.389  2.30  2.95
   plan point                        6.31  5.95  8.10  3.39 24.56 23.51  5.68  4.32 0.365  2.19  4.98
   plan mirror, N diode 1.20 um      6.31  5.99 12.53 11.06  6.41  2.80  5.64  4.32 0.374  2.19  4.98
   input L 9 um, inverter 0.30/0.45  6.10  5.57 10.56  5.02  5.95  3.52  3.65  2.83 0.408  2.31  2.82
   no capacitors                     5.90  5.45 27.50 25.06  6.01  3.19 23.90 19.63 0.379  1.82  2.95
   ================================ ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====


Hold-fix delay
--------------

amb_holdfix_1 gives X = A through four inverters. The first is small and fast, the second and third are long-channel inverters that drive each other's long gates, and the fourth drives the output. The delay of a long stage is the charge of the next long gate over the current of a long device, so it grows about as L squared while the width grows as L.

.. list-table::
   :header-rows: 1

   * - device
     - W / L, um
     - role
   * - MP1, MN1
     - 0.15 / 0.13
     - input inverter, output n1
   * - MP2, MN2
     - 0.15 / 1.0
     - long inverter, output n2
   * - MP3, MN3
     - 0.15 / 1.0
     - long inverter, output n3
   * - MP4, MN4
     - 0.45 and 0.30 / 0.13
     - output inverter, X

Both strips run from left to right as n1, the A gate, a shared rail contact, the inv2 gate, an n2 contact, a break in the diffusion, an n3 contact, the inv3 gate, a shared rail contact, the inv4 gate and X. n2 and n3 are contacted on pads just past the end caps of the long gates, and the N and P halves of each long gate are joined by a short poly riser, so the long gates fit a 4.80 um slice up to L = 1.05 um. The N gates stay 0.30 um from the pSD that every kit cell and slice has under VSS (pSD.j). The cell has no Metal2.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - shape, um
     - track crossings in the pin
   * - A
     - Metal1
     - pad 0.515 to 1.345 at y = 1.575 to 1.785
     - x = 0.72 and 1.20 um on y = 1.68 um
   * - X
     - Metal1
     - strap 4.365 to 4.665, y = 0.50 to 3.205
     - y = 0.84 to 2.94 um on x = 4.56 um

Hand calculation. One 0.15/1.0 um finger at full gate drive carries 18.1 uA (N) and 5.26 uA (P), and the next long gate holds 2.9 fF (1.63 fF N and 1.28 fF P), so moving it by half the supply takes 1.75 fC, about 0.10 ns through the N device and 0.33 ns through the P device. Each edge of X passes one N and one P transition of the long stages, which gives 0.43 ns before the slow input ramps and the short stages are counted. The simulation gives about twice that. The locked row asks at least 0.50 ns on the faster edge at tt, and the goal asks at least 21.2 ps/um2 (see the comparison with the kit's delay gate below). The cell was sized for twice the goal, 42 ps/um2, which in 18.14 um2 needs 0.77 ns.

The table below was made with ``python3 char/size_holdfix.py``, which runs the holdfix bench (benches/holdfix.sp, a 50 ps input edge and 10 fF of load) on the schematic and on copies with other lengths of the long gates.

::

   ========== ====== ====== ====== ====== ====== ======
   long gates tplh   tphl   delay  tplh   tphl   delay
              tt, ns               ss, ns
   ========== ====== ====== ====== ====== ====== ======
   schematic   0.924  0.813  0.813  1.597  1.423  1.423
   L 0.7       0.569  0.549  0.549  0.974  0.953  0.953
   L 0.9       0.796  0.720  0.720  1.372  1.258  1.258
   L 1.0       0.924  0.813  0.813  1.597  1.423  1.423
   L 1.1       1.062  0.911  0.911  1.839  1.596  1.596
   ========== ====== ====== ====== ====== ====== ======

   one 0.15/1.0 um finger at tt, gate at the rail, drain at VDD/2: ids_n_ua 18.1, ids_p_ua 5.26, cgg_n_ff 1.63, cgg_p_ff 1.28

Post-layout, ``signoff run signoff/ambledeck.toml`` in the clean-clone CI run of commit 9797553 measured tplh 1.20 ns and tphl 1.06 ns on the extracted cell at tt, so holdfix_delay is 1.06 ns against at least 0.50 ns. The extraction adds 3.7 fF of wiring, most of it on the long nodes. With 18.14 um2 that is 58.6 ps/um2 (holdfix_ps_per_um2) against the goal's 21.2 ps/um2.

Comparison with sg13g2_dlygate4sd3_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

amb_holdfix_1 is compared with the kit's sg13g2_dlygate4sd3_1 at one point: tt (1.20 V, 25 C), 10 fF on X, and A driven by a sg13g2_buf_1 from a source with 50 ps edges, which gives A an edge of about 15 ps (20 % to 80 %). The two cells and the buffer are simulated on the netlists that ``signoff extract`` writes. A delay runs from A to X at VDD/2, and the figure is the faster edge over the cell's area in ps/um2, because a hold fix is judged by its least delay, as in the holdfix_delay row. The areas are 4.80 x 3.78 um from the slice's LEF and 4.32 x 3.78 um from the kit's. The slower edge and the mean of the two edges are given beside it.

The table below was made with ``python3 char/compare_holdfix.py`` after ``make cells`` and ``signoff extract signoff/ambledeck.toml amb_holdfix_1 sg13g2_dlygate4sd3_1 sg13g2_buf_1``, on the layout of commit 3a77f10. The driver rows are the point above. The source rows drive A straight from the 50 ps source, as the holdfix bench does, and the ss rows (1.08 V, 125 C) use the same netlists. The edge column is the transition at A from 20 % to 80 %, the mean of its rise and fall.

::

   ====== ====== ==================== ===== ===== ===== ====== ====== ====== ======
   point  corner cell                 edge  tplh  tphl  area   faster slower mean
                                      ps    ps    ps    um2    ps/um2 ps/um2 ps/um2
   ====== ====== ==================== ===== ===== ===== ====== ====== ====== ======
   driver tt     amb_holdfix_1         14.9  1197  1060  18.14   58.4   66.0   62.2
   driver tt     sg13g2_dlygate4sd3_1  16.7   387   402  16.33   23.7   24.6   24.2
   driver tt     ratio                                           2.47   2.68   2.57
   driver ss     amb_holdfix_1         23.6  2135  1927  18.14  106.2  117.7  111.9
   driver ss     sg13g2_dlygate4sd3_1  26.4   619   652  16.33   37.9   39.9   38.9
   driver ss     ratio                                           2.80   2.95   2.88
   source tt     amb_holdfix_1         30.0  1200  1064  18.14   58.6   66.1   62.4
   source tt     sg13g2_dlygate4sd3_1  30.0   387   405  16.33   23.7   24.8   24.3
   source tt     ratio                                           2.47   2.67   2.57
   source ss     amb_holdfix_1         30.0  2133  1926  18.14  106.1  117.6  111.8
   source ss     sg13g2_dlygate4sd3_1  30.0   612   648  16.33   37.5   39.7   38.6
   source ss     ratio                                           2.83   2.96   2.90
   ====== ====== ==================== ===== ===== ===== ====== ====== ====== ======

At the point the slice gives 58.4 ps/um2 against 23.7 ps/um2, 2.47 times the kit's gate, from 1.06 ns against 0.387 ns in 1.11 times the area. On the slower edge the ratio is 2.68 and on the mean 2.57.

The goal is judged on the holdfix bench's faster edge, which is the source row at tt (58.6 ps/um2). Its bar of 21.2 ps/um2 is the kit gate's rise delay at the lightest point of the kit's Liberty (0.345 ns at an input transition of 18.6 ps and 1 fF, which gives 21.13 ps/um2), not a delay at the bench's point. At the bench's point the kit's gate gives 23.7 ps/um2 on its faster edge, and the slice 2.47 times that. The project's own goal holdfix_ps_per_um2_bench_point in signoff/ambledeck.toml holds the slice to that 23.7 ps/um2 as well.

Step decoder
------------

amb_stepdec_1 gives Y = A and not B as an inverter on A (MPA 0.45/0.13 um, MNA 0.15/0.13 um, output an) and a NOR2 of an and B (series PMOS MP1 and MP2 and parallel NMOS MN1 and MN2, each 0.30/0.13 um). The NOR2 falls through one NMOS and rises through two PMOS in series, and the inverter on A rises through a wide PMOS and falls through a narrow NMOS, so Y falls faster than it rises after either input. With 5 fF on Y and a B held low, Y rises 178 ps and falls 73 ps after A at tt (291 ps and 121 ps at ss).

The N strip runs an, the A gate, VSS, the an gate, Y, the B gate and VSS, and the P strip the same gates with VDD, m and Y. an is a Metal1 loop around the A pad to a poly contact on its gate. The cell has no Via1 and no Metal2.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - shape, um
     - track crossings in the pin
   * - A
     - Metal1
     - pad 0.095 to 1.015 at y = 1.575 to 1.785
     - x = 0.24 and 0.72 um on y = 1.68 um
   * - B
     - Metal1
     - pad 2.015 to 2.785 at y = 1.995 to 2.205
     - x = 2.16 and 2.64 um on y = 2.10 um
   * - Y
     - Metal1
     - strap on the track x = 1.68 um, y = 0.50 to 3.28
     - y = 0.84 to 2.94 um on x = 1.68 um

Each enable of the control unit is two amb_stepdec_1 in series, for example EN04R = (IN and not D1) and not D2, with amb_inv_1 for the complements of IN, D1 and D2. Consecutive enables must leave 20 ps between one falling and the next rising through VDD/2, with 5 fF on each. When an input changes, the enable that ends falls through two fast edges and the one that starts rises through two slow ones, so the skew of amb_stepdec_1 makes the gap. The skew is bounded from above too, because the enable EN08N lasts one step (0.37 ns at VCTRL 1.00 V on the throttle_sweep bench) and must still reach VDD/2. The gap grows with the skew while EN08N shrinks with it. With this skew the routed block, which decodes as the control unit with its fan-out on D1 and D2, loses EN08N at the fast end of the VCTRL range and, with light wiring, misses the gap after EN08P falls.

The table below was made with ``python3 char/size_decoder.py``. It drives IN through an amb_throttle_1, makes D1 and D2 with two amb_throttle_1 on one amb_biasmirror, takes the complements from inverters of 0.45 and 0.30 um (standing in for amb_inv_1, which is not drawn yet), and decodes the six enables from the schematics. The true inputs reach the first decoder directly, so the enable that ends on a rise of IN passes one gate more than the one that starts (review R1), and that change has the least gap.

::

   gap from one enable falling to the next rising, ps, 5 fF per enable

   =========== ============== ============== ============== ============== ============== ==============
   run         en0>en04r      en04r>en08n    en08n>en12     en12>en08p     en08p>en04f    en04f>en0     
   =========== ============== ============== ============== ============== ============== ==============
   tt 0.50 V             37.3          260.5          122.5          285.7          125.9          116.4
   tt 1.00 V             96.6          260.3          218.2          223.5          110.1           52.6
   ss 0.50 V             91.0          430.4          191.3          495.2          214.0          200.9
   ss 1.00 V            165.2          373.9          297.1          370.7          178.4           82.2
   =========== ============== ============== ============== ============== ============== ==============
   least gap 37.3 ps at tt 0.50 V en0>en04r, against 20 ps
   amb_stepdec_1 at tt, 5 fF: Y rises 177.6 ps and falls 72.9 ps after A
   amb_stepdec_1 at ss, 5 fF: Y rises 290.7 ps and falls 120.9 ps after A

The row on the extracted control unit, with the macro's own wiring, comes with the macro.

Plain inverter
--------------

amb_inv_1 gives Y = not A with one PMOS of 0.90/0.13 um and one NMOS of 0.60/0.13 um. In the control unit it makes the complements of IN, D1 and D2, and each complement drives decoder inputs of amb_stepdec_1 in the logic row.

The cell is sized for two B inputs of amb_stepdec_1 (2.01 fF each in lib/ambledeck_tt.lib, against 1.51 fF for A) and the wire of half the logic row (17.5 um of 35.0 um) at 0.173 fF/um, the signal wire figure of the flow's ihp-sg13g2 platform (set_wire_rc in its setRC.tcl). That load is 7.05 fF. The decoder run above took the complements from stand-in inverters of 0.45/0.30 um, each driving three decoder inputs without wire. At the sizing load the stand-in is up to 27 % (tt) and 30 % (ss) slower than in the decoder run, so amb_inv_1 has twice its widths at the same ratio, which brings both edges back to no slower than the decoder run assumed at tt and ss.

The table below was made with ``python3 char/size_inverter.py``. It drives the inverter with a straight ramp of 0.1 ns (20 % to 80 %) and loads it with amb_stepdec_1 schematics, their A held high so that Y follows B, and a capacitor for the wire. The rows scale the schematic's widths at the sizing load. The script fails when the schematic is slower than the stand-in of the decoder run on either edge at either corner.

::

   input 0.1 ns (20 % to 80 %), wire 0.173 fF/um, times in ps

   ====== ========= =========== ================ ====== ====== ====== ======
   corner size      P / N, um   load             tplh   tphl   rise   fall
   ====== ========= =========== ================ ====== ====== ====== ======
   tt     stand-in  0.450/0.300 decoder run        67.3   64.1   67.0   38.5
   tt     stand-in  0.450/0.300 two B, half row    85.4   79.5   73.7   49.7
   tt     stand-in  0.450/0.300 two B, full row   106.5   96.7   98.6   69.3
   tt     schematic 0.900/0.600 decoder run        52.3   51.6   46.8   30.7
   tt     schematic 0.900/0.600 two B, half row    65.2   62.4   48.7   36.8
   tt     schematic 0.900/0.600 two B, full row    78.6   74.0   60.0   43.9
   tt     x0.75     0.675/0.450 two B, half row    72.8   69.4   56.3   40.9
   tt     x1.25     1.125/0.750 two B, half row    60.1   57.4   45.2   34.1
   tt     x1.5      1.350/0.900 two B, half row    56.4   53.6   42.4   32.1
   tt     x2        1.800/1.200 two B, half row    51.4   48.3   38.7   29.4
   ss     stand-in  0.450/0.300 decoder run        84.9   83.3   81.5   45.4
   ss     stand-in  0.450/0.300 two B, half row   110.5  104.9  100.1   71.0
   ss     stand-in  0.450/0.300 two B, full row   144.0  133.9  148.1  110.1
   ss     schematic 0.900/0.600 decoder run        68.4   67.5   46.8   34.9
   ss     schematic 0.900/0.600 two B, half row    83.9   81.0   57.1   44.1
   ss     schematic 0.900/0.600 two B, full row   100.6   95.6   78.2   59.4
   ss     x0.75     0.675/0.450 two B, half row    92.6   89.7   69.6   52.6
   ss     x1.25     1.125/0.750 two B, half row    78.3   74.8   50.7   39.7
   ss     x1.5      1.350/0.900 two B, half row    74.2   70.2   47.0   37.2
   ss     x2        1.800/1.200 two B, half row    68.5   63.8   42.9   34.4
   ====== ========= =========== ================ ====== ====== ====== ======
   tt: schematic at 'two B, half row' against the stand-in at 'decoder run': no slower
   ss: schematic at 'two B, half row' against the stand-in at 'decoder run': no slower

A copy of char/size_decoder.py with the stand-in at 0.90/0.60 um gave a least gap of 62.3 ps (tt, 0.50 V, en08n>en12) against the 37.3 ps of the stand-in. A of amb_inv_1 holds 2.57 fF (tt) on twice the stand-in's gate area, and it loads each of IN, D1 and D2 with that. The decoder run on the extracted macro will include it.

lclayout lays the cell out from cells/amb_inv_1.cdl with the project's technology (see lclayout below), 1.44 um wide, as sg13g2_inv_1. layout/build.py runs layout/lclayout_cell.py for it, so ``make cells`` writes its GDS and LEF with the drawn slices. The N strip is 0.60 um and the P strip 0.90 um tall, each with one contact on the source and one on the drain. The cell has no Via1 and no Metal2. The extraction adds 0.76 fF of wiring.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - shape, um
     - track crossings in the pin
   * - A
     - Metal1
     - pad 0.535 to 0.835 at y = 1.95 to 2.25, on the poly contact
     - x = 0.72 um on y = 2.10 um
   * - Y
     - Metal1
     - strap 1.035 to 1.295 from y = 0.80 to 3.07, with the two drain pads
     - y = 1.26 to 2.94 um on x = 1.20 um (five)

A has one access point against the goal of two, because the pin is lclayout's 0.30 um pad on the gate contact, which holds one track crossing. OpenROAD's router finds the same point on the slice grid, and on Y it also reaches y = 0.84 um, which the pins deck refuses.

Programmable delay
------------------

amb_dlyprog_1 gives X = A after S1 S0 stages of amb_throttle_1. Three stages in series make the taps D0 = A, D1, D2 and D3, and amb_tapmux4_1 selects one of them. It is one bias slice, 20.64 um wide, that carries NBIAS and PBIAS from side to side, so it joins a bias run by abutment. Its schematic holds instances of amb_throttle_1 and amb_tapmux4_1, and its Liberty gives one A-to-X arc per code, each with its own when-condition on S1 and S0, at the bias point of the other bias slices (VCTRL 0.80 V on a fixture mirror).

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - A
     - input
     - delay line input, on Metal1 left of the first stage's A pad
   * - S0, S1
     - input
     - code, the mux's own select pins
   * - X
     - output
     - the mux output
   * - NBIAS, PBIAS
     - input
     - bias tracks, Metal2 from side to side
   * - VDD, VSS
     - supply
     - rails

layout/amb_dlyprog_1.py copies the drawn layers of the three stages and the mux side by side from their generators and adds the wiring. Each stage's X reaches the next stage's A on Metal1. Every stage input has its access points only at y = 1.68 um, so the taps reach the mux on Metal3, the router's horizontal layer, which no other slice uses. Each tap climbs on a short Metal2 riser between the bias tracks to its own Metal3 row, runs to the column of its mux input, and drops there. The first input takes the inputs' own row and the others rows two tracks below and above it and one further out, so no riser crosses a row that runs on past it. Rows one track apart coupled 1.3 to 3.7 fF between neighbouring taps. The LEF writes the Metal3 as an obstruction.

Steps
~~~~~

The benches/dlyprog_codes.sp bench drives each code of the extracted cell from a stage on a mirror of its own and loads it with another, and times A to X at VCTRL 0.50, 0.75 and 1.00 V. The same deck times one stage between stages of its kind, as the throttle_sweep bench does. Its rows are dlyprog_step_least (each step at least half the stage's delay, each edge, each code) and dlyprog_step_error (each step within 15 % of the stage's delay). The delays of the ``signoff run`` of commit 5e28849 are, in ns, rise / fall:

.. list-table::
   :header-rows: 1

   * - corner, VCTRL
     - code 0
     - code 1
     - code 2
     - code 3
     - steps, mean of edges
   * - tt, 0.50 V
     - 0.309 / 0.280
     - 2.745 / 2.663
     - 5.255 / 5.063
     - 7.643 / 7.308
     - 2.410, 2.455, 2.317
   * - tt, 0.75 V
     - 0.214 / 0.195
     - 0.987 / 0.898
     - 1.780 / 1.604
     - 2.517 / 2.264
     - 0.738, 0.749, 0.699
   * - tt, 1.00 V
     - 0.187 / 0.171
     - 0.639 / 0.577
     - 1.105 / 0.984
     - 1.528 / 1.363
     - 0.429, 0.436, 0.401
   * - ss, 0.50 V
     - 0.552 / 0.490
     - 4.609 / 4.537
     - 8.815 / 8.614
     - 12.818 / 12.432
     - 4.051, 4.142, 3.910
   * - ss, 0.75 V
     - 0.370 / 0.337
     - 1.711 / 1.609
     - 3.094 / 2.888
     - 4.377 / 4.084
     - 1.307, 1.331, 1.240
   * - ss, 1.00 V
     - 0.318 / 0.293
     - 1.137 / 1.068
     - 1.983 / 1.845
     - 2.755 / 2.571
     - 0.797, 0.812, 0.749

The delay rises with the code at every VCTRL, and the least step is 1.03 (tt) and 1.05 (ss) times the stage's delay, so dlyprog_step_least passes. dlyprog_step_error is missed, 26.1 % at tt and 25.3 % at ss, worst on the rising edge of code 2 at VCTRL 1.00 V, and stands in signoff/pending with its values. Every step is longer than a stage between stages of its kind, because each tap also drives a mux input and its Metal3 route (2.5 to 4.1 fF in all, against 1 fF in the stage's bench), and the stage's output inverter slows by about 16 ps per fF at VCTRL 1.00 V. The middle step is the longest at every point. A small buffer at each tap would take the route off the stage and leave the steps to the stages, at the cost of area; it is not drawn.

As a hand check, tests/test_dlyprog.py extracts the cell and runs the throttle_sweep bench beside this one at tt. The step of code 1 is 1.22 and 1.16 times the stage's delay on the rising and falling edge at VCTRL 1.00 V (0.452 ns and 0.406 ns against 0.369 ns and 0.350 ns) and 1.11 and 1.09 times at 0.50 V, and codes 0 to 3 span 3.23 to 3.63 stages. The test holds the first ratio between 0.6 and 1.6 and the span between 2.7 and 4.0 stages, so a factor of 2 or a missing stage fails.

Against delay lines of other cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 char/compare_delayline.py`` on the Liberty of commit c82db73 compares that of amb_dlyprog_1 with a line of the kit's cells that does the same job, three sg13g2_dlygate4sd3_1 and a sg13g2_mux4_1, at 0.1 ns and 5 fF at tt (VCTRL 0.80 V for amb_dlyprog_1). A step is the mean over both edges of the three steps.

.. list-table::
   :header-rows: 1

   * - line
     - area, um2
     - area per step, um2
     - step, ps
     - step per area, ps/um2
   * - amb_dlyprog_1
     - 78.02
     - 26.01
     - 646.3
     - 24.85
   * - three sg13g2_dlygate4sd3_1 and sg13g2_mux4_1
     - 87.09
     - 29.03
     - 411.6
     - 14.18

amb_dlyprog_1 is 0.90 times the area of the kit's line and gives 1.75 times the delay per unit area at this bias point. Its step also follows VCTRL, from 0.40 ns at 1.00 V to 2.46 ns at 0.50 V at tt, where the kit's line has one fixed step. The public sky130 delay line ItsDelayed is described as 32 taps at about 70 ps a tap, and its description gives no area, so only its step is compared here. Its step is about 6 times finer than the shortest step of amb_dlyprog_1, which is set by one throttled stage and cannot fall below about 0.35 ns at tt. A fine line of that kind and amb_dlyprog_1 serve different ends, the one a resolution near one gate delay and the other a step that a bias voltage tunes.

Views
-----

``make char`` characterises the drawn cells on the netlists that ``signoff extract`` writes, with char/characterise.py, at tt (1.20 V, 25 C) and ss (1.08 V, 125 C). Each arc is simulated on a grid of five input transitions (0.02, 0.05, 0.12, 0.30 and 0.70 ns, 20 % to 80 % of a straight ramp) and five loads (0.5, 2, 5, 10 and 20 fF). One ngspice run holds the five loads of one transition, each copy with its own supply and input source, and the runs share the cores one thread each. Delays are taken at 50 %, transitions from 20 % to 80 %. The energy of an edge is what the copy's supply delivers in a 12 ns window, less the leakage of the input state at the end of the window over the window and, on a rising output, the load's C V2. The leakage comes from the operating point of that state, because the supply current of the transient rings by tens of nA from one time step to the next once the edge is over (trapezoidal integration), and a sample of it at the end of the window put 1.3 fJ too much into the two edges of amb_inv_1 at tt. Pin capacitance is the input charge over the swing at 0.12 ns and 2 fF. Leakage is taken from an operating point in every input state, as the power of the cell's supply. The gate leakage that the input source delivers is not in it (18.6 pW of 64.0 pW for amb_inv_1 with A high at tt, by the arcs check of ``signoff run``). amb_throttle_1 is characterised with an amb_biasmirror of its own at VCTRL = 0.80 V on the same supply, as in the sign-off fixture, so its leakage is that of the mirror (2.2 uW at tt). amb_biasmirror itself has pins with a direction only and the capacitance of VCTRL, and amb_tap has no pins.

ambledeck/liberty.py writes lib/ambledeck_tt.lib and lib/ambledeck_ss.lib from the characterisation, with every cell marked dont_use so that a resizer cannot take a slice for a buffer. ambledeck/verilog.py adds to each hand-written model in cells/ a specify block whose delays are the tt tables at 0.1 ns and 2 fF. The header of each Liberty file names the VCTRL of the amb_throttle_1 tables, which it reads from the characterisation with the rest of the corner, and says that the cell's leakage is that of its amb_biasmirror. ``make views`` copies both into the repository, and the rebuilt check of ``signoff run`` holds the committed files to the ones just built.

The table below gives each slice's area and its delays at 0.1 ns and 2 fF, read from the committed Liberty that ``make views`` wrote at commit 1a4833e, on the one-site widths, and for amb_inv_1 from the Liberty of the run that added it.

.. list-table::
   :header-rows: 1

   * - cell
     - area, um2
     - arc
     - tt rise / fall, ns
     - ss rise / fall, ns
   * - amb_throttle_1
     - 16.33
     - A to X, VCTRL 0.80 V
     - 0.568 / 0.530
     - 0.996 / 0.965
   * - amb_holdfix_1
     - 18.14
     - A to X
     - 1.132 / 0.985
     - 2.008 / 1.766
   * - amb_stepdec_1
     - 9.07
     - A to Y
     - 0.177 / 0.108
     - 0.276 / 0.156
   * - amb_stepdec_1
     -
     - B to Y (inverting)
     - 0.131 / 0.068
     - 0.194 / 0.091
   * - amb_inv_1
     - 5.44
     - A to Y (inverting)
     - 0.049 / 0.048
     - 0.066 / 0.064
   * - amb_biasmirror
     - 105.24
     - none
     -
     -
   * - amb_tap
     - 1.81
     - none
     -
     -

Comparison with the kit's cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

char/compare_kit.py reads lib/ambledeck_tt.lib and the kit's sg13g2_stdcell_typ_1p20V_25C.lib with the project's Liberty reader (ambledeck/verilog.py) and prints each small slice beside the kit's cell of the same job: the width from the LEF, the area from the Liberty, the capacitance of each input, the delay and transition of each arc at 0.1 ns and 5 fF by the same bilinear interpolation that the Verilog models use, and the leakage as the mean over the listed states, the cell's one figure, or the library's default_cell_leakage_power for a cell that has none (amb_fill_1, which holds no device). Both files state ns, pF and pW, and the script turns any time, capacitance and power unit it knows into ns, fF and pW and fails on one it does not know. A slice missing from the project's Liberty fails the script unless it is named with --not-built. The table below was made with ``python3 char/compare_kit.py`` on the Liberty of commit b614356.

::

   lib/ambledeck_tt.lib against $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

   =============== ===== ====== ============= ====== ====== ====== ====== ====== ====== =======
   cell            width area   input         arc    rise   fall   slower rise   fall   leakage
                   um    um2    fF                   ps     ps     ps     tran   tran   pW
   =============== ===== ====== ============= ====== ====== ====== ====== ====== ====== =======
   amb_inv_1        1.44   5.44 A 2.57        A>Y      65.7   62.2   65.7   46.0   38.4    37.2
   sg13g2_inv_1     1.44   5.44 A 2.87        A>Y      56.1   54.3   56.1   44.4   37.0    63.0
   amb_tiehi        1.44   5.44 none          none                                         14.3
   sg13g2_tiehi     1.92   7.26 none          none                                       58.1 *
   amb_tielo        1.44   5.44 none          none                                         17.5
   sg13g2_tielo     1.92   7.26 none          none                                       57.8 *
   amb_fill_1       0.48   1.81 none          none                                        0.0 d
   sg13g2_fill_1    0.48   1.81 none          none                                        0.0 *
   amb_endcap       1.44   5.44 none          none                                        350.8
   sg13g2_decap_4   1.92   7.26 none          none                                      395.6 *
   =============== ===== ====== ============= ====== ====== ====== ====== ====== ====== =======
   delays and transitions at 0.1 ns input and 5 fF; leakage is the mean over the listed states, the cell's one figure where marked *, or the library's default where marked d

amb_tiehi and amb_tielo are three sites against the kit's four and leak a quarter to a third as much. amb_endcap holds 13.9 fF in three sites against 18.0 fF in four (see amb_endcap above). amb_inv_1 is 17 % slower on its slower edge at 5 fF than sg13g2_inv_1 in the same 1.44 um, because it is 20 % narrower (0.90/0.60 um against the kit's 1.12/0.74 um), and it loads its driver with 10 % less. Its leakage is lower than the kit's figure. The project's figure leaves out the gate leakage (see above), and the kit's file does not say whether its figure holds it. tests/test_compare_kit.py checks the kit's sg13g2_inv_1 rise delay at a grid point of its table (0.0966 ns, 23.4 fF), where the script gives 127.379 ps as the file holds, and between grid points (0.1 ns, 5 fF), where it gives 56.078 ps as worked out by hand from the four neighbours.

lclayout
--------

tech/sg13g2_lclayout.py is the lclayout 0.0.18 technology for the slices. It takes the slice numbers from ambledeck/geometry.py and the rule values from the kit's rule file. Its routing grid in x is 0.03 um, the greatest common divisor of the 0.51 um transistor column and the 0.48 um track pitch, so that a wire can stand on a gate, on a contact or on a track. Its Metal1 wires are 0.26 um wide (a contact with the M1.c1 end enclosure on both sides), so that a strap holds a Via1 cut. layout/lclayout_cell.py runs lclayout on one cell, removes every well tap that lclayout inserts (an Activ island that no GatPoly crosses, its contacts and the Metal1 that serves only it), redraws the NWell and pSD bands and writes prBoundary. It pads the outline to the fewest whole sites that keep P+ Activ 0.11 um, N+ Activ 0.105 um and Metal1 other than the rails 0.09 um from each side. Within that range it shifts the content to put the most signal pins on a vertical track, and otherwise centres it. It draws the kit's pSD strip under VSS and moves lclayout's LEF onto the new outline. It fails when lclayout prints "Well-taps could not be routed" or logs any other error, because lclayout 0.0.18 exits 0 after both. With this technology lclayout draws no tap on the inverter of the tests, because the tap implants are not among its routing layers, so the stripping stands as a safety net. tests/test_lclayout.py therefore appends a variant (tests/cases/lclayout_taps_tech.py) to a copy of the technology, under which lclayout draws and routes taps. With it the test shows the stripping and the failure on that warning. It also shows the failure on a missing or garbled netlist. Its DRC test runs the kit's maximal deck on the inverter of the tests beside itself, beside amb_tap and beside sg13g2_inv_1, and on a nand2 and a nor2 beside themselves, normal and flipped, all between taps (29 rows in one run, no findings). The inverter is 1.44 um wide, and the nand2 and nor2 are 1.92 um, as the kit's cells of the same function. Every pin of the three has an access point by the pins deck, and none of them has Metal2.

amb_inv_1 is laid out by lclayout. The technology reached its present grid and wire width in the runs below, each ``python3 layout/lclayout_cell.py amb_inv_1 cells/amb_inv_1.cdl OUT`` with the technology changed and judged by the pins deck, by Metal2 on the bias track rows (y = 0.42 and 3.36 um) and by the kit's maximal deck on the cell alone, where LU.a and LU.b are expected. The first runs were made with the stand-in sizes of the decoder run (0.45/0.30 um), the rest with the cell's (0.90/0.60 um).

.. list-table::
   :header-rows: 1

   * - x grid, um
     - Metal1 wire, um
     - P / N, um
     - access points A, Y
     - Metal2
     - kit deck alone
   * - 0.255 (half column)
     - 0.16
     - 0.45 / 0.30
     - 0, 0
     - Y's drains joined on Metal2 over y = 0.42 um
     - not run
   * - 0.255
     - 0.16
     - 0.90 / 0.60
     - 0, 0
     - Y's drains joined on Metal2, y = 0.785 to 2.695 um
     - not run
   * - 0.17
     - 0.16
     - 0.45 / 0.30
     - 1, 0
     - over y = 0.42 um
     - not run
   * - 0.085
     - 0.16
     - 0.45 / 0.30
     - 2, 0 (Y a 0.16 um strap, narrower than a Via1 cut)
     - none
     - not run
   * - 0.085
     - 0.19
     - 0.45 / 0.30
     - 1, 0
     - over y = 0.42 um
     - not run
   * - 0.03
     - 0.19
     - 0.45 / 0.30
     - 2, 6
     - none
     - clean
   * - 0.03
     - 0.19
     - 0.90 / 0.60
     - 1, 2
     - none
     - M1.b, the A pad 0.15 um below a drain pad of Y
   * - 0.03
     - 0.30
     - 0.90 / 0.60
     - 0, 0
     - Y's drains joined on Metal2, clear of the bias rows
     - clean
   * - 0.03
     - 0.26
     - 0.90 / 0.60
     - 1, 5
     - none
     - clean

The M1.b error comes from lclayout's spacing model. It keeps a contact's 0.30 um pad from a Metal1 node by M1.b and half the wire width, also where that node carries a pad of its own, and keeps contacts of different kinds (a poly contact and a diffusion contact) apart only by Cnt.b. Raising the spacing between contacts of different kinds to the pad spacing (0.48 um) left lclayout without terminals ("Nets without terminals"). With 0.26 um wires one pad can still come 0.02 um inside M1.b of another, which only the kit's deck and the drc check of ``signoff run`` would show. Repeated runs gave the same layout of amb_inv_1.

Its limits with this technology are as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - limit
     - effect
   * - transistor column 0.51 um (Cnt.a + 2 Cnt.f + Gat.a)
     - a contact between two gates fits only at L = 0.13 um. A nand2 with L = 0.14 um to 0.20 um fails in lclayout, and an inverter lays out at L = 0.30 um and fails at 0.70 um.
   * - contact pads
     - lclayout does not keep M1.b between the 0.30 um pads of a poly contact and a diffusion contact (see above)
   * - Metal2
     - Metal2 stays among the routing layers. Without it the inverter and the nor2 failed with the tap warning and the nand2 did not lay out (half-column grid). With the present grid none of the cells above uses it, but a larger cell may.
   * - pins
     - lclayout chooses the pin shape as the whole Metal1 of the net next to its chosen node, so a gate pin can be a single 0.30 um pad with one track crossing
   * - cell size
     - the 0.03 um grid makes the routing graph 8.5 times as dense in x as the half-column grid. amb_stepdec_1 (six devices) found no routable placement in about 14 minutes.
   * - widths
     - at most 0.96 um (N) and 1.24 um (P) in one finger
   * - placement order
     - changes from run to run unless address randomisation is off, so the run script calls lclayout under setarch with PYTHONHASHSEED fixed
   * - klayout
     - lclayout 0.0.18 needs klayout 0.29.12; with 0.30 it fails on every cell
