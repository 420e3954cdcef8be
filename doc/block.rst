Routed block
============

The routed block places and routes every drawn slice with OpenROAD-flow-scripts on the ihp-sg13g2 platform, so that the slices are shown to work in an ordinary flow next to the kit's cells. The netlist, block/ambledeck_block.v, is written by hand and the flow takes it as it stands, without synthesis. ``make block`` builds the cells and runs the flow afresh in build/block. The routed check of ``signoff run`` judges the final database and GDS, and the flow's own ``make lvs`` is not used.

Netlist
-------

IN passes through a kit and gate (sg13g2_and2_1) into a chain of two amb_throttle_1 on one amb_biasmirror, with D1 after the first stage and D2 after the second. D2 drives amb_dlyprog_1 (step3), whose code inputs are tied to code 1 (S0 high, S1 low), so its output is D2 after one more stage, and a sg13g2_buf_1 drives it out as DLY. amb_tapmux4_1 (tap_select) picks one of in_buffered, D1, D2 and that output by the block inputs SEL1 and SEL0, and another sg13g2_buf_1 drives it out as TAP. The mux inside amb_dlyprog_1 is drawn into that cell, so the routed check counts only this instance as a use of amb_tapmux4_1. NBIAS and PBIAS are internal nets that join the mirror, both stages, amb_biastap and amb_dlyprog_1. Each enable decodes IN, D1 and D2 as in the control unit, through two amb_stepdec_1 in series, with amb_inv_1 for the complements. amb_holdfix_1 delays EN0. A sg13g2_buf_1 drives each output but EN04F, which is driven by a kit or gate (sg13g2_or2_1). The second input of the and gate is tied high by amb_tiehi and that of the or gate low by amb_tielo, so the block has one constant input of each kind and keeps its function. The two amb_tap that close the bias run (run_left_tap and run_right_tap) and the amb_biastap inside it (run_bias_tap) are written in the netlist too, so that the instance check and the dont_touch of block/protect.tcl cover them as they cover the rest of the run, and so are the two ties. The netlist holds 35 instances, and tapcell adds 8 amb_endcap and 6 amb_tap.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IN
     - input
     - step input
   * - VCTRL
     - input
     - control voltage, to the mirror's input gate without a buffer
   * - SEL0, SEL1
     - input
     - tap select of TAP
   * - EN0
     - output
     - not IN, not D1, not D2, delayed by amb_holdfix_1
   * - EN04R
     - output
     - IN, not D1, not D2
   * - EN08N
     - output
     - IN, D1, not D2. It does not reach VDD/2 at the fast end of the VCTRL range.
   * - EN12
     - output
     - IN, D1, D2
   * - EN08P
     - output
     - not IN, D1, D2
   * - EN04F
     - output
     - not IN, not D1, D2
   * - DLY
     - output
     - D2 after one amb_throttle_1 of amb_dlyprog_1 on code 1
   * - TAP
     - output
     - IN, D1, D2 or DLY by SEL1 SEL0, before the output buffers

Floorplan
---------

The core holds four rows of 144 sites (69.12 um by 15.12 um). Its lower left corner is at (17.76, 18.90) um, on the site grid and on a multiple of the row height, inside a die of 104.64 um by 52.92 um that leaves room for the platform's power ring. The width is set by the bias run and by the two TopMetal1 straps that must stand right of it. Every routing layer gets vertical tracks at x = 0.24 + 0.48 k um and horizontal tracks at y = 0.42 k um (block/make_tracks.tcl). Note that the platform's own make_tracks.tcl is not used, because it puts the Metal2 tracks at a pitch of 0.42 um from x = 0.

Every row begins and ends with amb_endcap, which tapcell places as its end cap, mirrored at the right end. The bias run follows the end cap at the start of the bottom row. The end cap stands at x = 17.76 um, run_left_tap at 19.20 um, amb_biasmirror at 19.68 um, the two amb_throttle_1 at 47.52 um and 51.84 um, run_bias_tap at 56.16 um, amb_dlyprog_1 at 57.12 um and run_right_tap from 77.76 um to 78.24 um. The mirror and the two stages span 36.48 um between run_left_tap and run_bias_tap, and amb_dlyprog_1 spans 20.64 um between run_bias_tap and run_right_tap, so each part of the run stays within 38 um of taps. block/tapcell.tcl places these seven cells and fixes them before tapcell runs and before any other cell is placed. NBIAS and PBIAS are joined by abutment along their tracks, and both nets are marked special so that neither router adds a wire to them. No pin is placed on the bottom edge, so no signal has to cross the run. VCTRL enters on Metal3 from the left edge at y = 20.58 um, level with the mirror's VCTRL pin, and drops onto it through one Via2.

The run is moved one end cap's width (1.44 um) into the row because tapcell puts its end caps at the row ends without checking them against placed cells, so a run at the row start would lie under the end cap. With the run moved, the bottom row begins as every other row does, and the run keeps its own two written taps whichever end cap the flow is given. The row then reads as the throttle row of the control-unit macro (amb_endcap, amb_tap, the bias slices, amb_tap). The cost is the one site of run_left_tap beside the end cap's own tap pair. Closing the run with the end cap alone would save that site but would make the run's left tap depend on tapcell's end cap.

The same script then calls tapcell with amb_tap as the tap and amb_endcap as the end cap. It puts an end cap at both ends of every row and taps on a 19.2 um checkerboard, skipping occupied sites. The run's taps are placed by the script because that grid starts from each row's start and does not land on the ends of the run. The flow stops if a cell that tapcell placed overlaps the run (FLW 905), if either end of the bias slices lacks a tap (FLW 901), or if two taps in a row are more than 38 um apart or a row end is more than 19 um from a tap (FLW 904), which keeps every device within 20 um of a tap (LU.a, LU.b). amb_endcap and amb_biastap count as taps in these checks, because each holds an ntap and a ptap across its full width. In run A (see Results) the end caps and taps stand as follows.

.. list-table::
   :header-rows: 1

   * - row at y
     - amb_endcap at x
     - amb_tap or amb_biastap at x
     - widest gap between taps
   * - 18.90 um
     - 17.76 and 85.44 um
     - 19.20 and 77.76 um, the run's own amb_tap, and 56.16 um, its amb_biastap
     - 36.48 um, the mirror and two stages
   * - 22.68 um
     - 17.76 and 85.44 um
     - 56.16 um
     - 36.96 um
   * - 26.46 um
     - 17.76 and 85.44 um
     - 36.96 and 75.36 um
     - 37.92 um
   * - 30.24 um
     - 17.76 and 85.44 um
     - 36.96, 56.16 and 75.36 um
     - 18.72 um

In the bottom row tapcell adds no tap, because each of its grid sites there lies inside the run. The widest gap, 37.92 um in the third row, comes from tapcell's grid and lies only 0.08 um inside the limit. A core a few sites wider or narrower moves the grid's last tap, so FLW 904 is the check that holds it.

The power grid is the platform's with smaller strap pitches for the small core. The TopMetal1 straps have a pitch of 10 um, an offset of 62.4 um and a spacing of 2 um, so that both straps (VSS from x = 79.06 um to 81.26 um, VDD from 83.26 um to 85.46 um) and their rail via stacks lie right of the bias run, and the TopMetal2 straps a pitch of 10 um and an offset of 2 um. The nearest strap edge is 0.82 um past the end of the run at x = 78.24 um. The spacing is set so that the second strap still falls inside the core. A rail via stack beside a bias track would leave its Metal2 pad 0.175 um from the track, against 0.21 um (M2.b). block/straps.tcl runs after the power grid is made (POST_PDN_TCL) and stops the flow (FLW 907) if any TopMetal1 shape of VDD or VSS, grown by 0.21 um on each side, overlaps an instance with an NBIAS pin. With the offset set to 30 um, on the block before amb_dlyprog_1 was added, it stopped the flow on the strap from x = 51.66 um to 53.86 um, over stage2. The overlap, gap and strap checks are Tcl procedures in block/checks.tcl, tested in tests/test_block.py.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - DONT_BUFFER_PORTS
     - 1
     - VCTRL must reach the mirror gate unbuffered
   * - dont_touch
     - VCTRL, NBIAS, PBIAS and every written instance
     - set by block/protect.tcl before the resizer pass of the floorplan step
   * - GPL_TIMING_DRIVEN
     - 0
     - timing-driven global placement removes buffers that DONT_BUFFER_PORTS does not protect
   * - ADDITIONAL_LIBS, ADDITIONAL_TYP_LIBS
     - lib/ambledeck_tt.lib in both
     - ihp-sg13g2 reads Liberty only through ADDITIONAL_TYP_LIBS
   * - FILL_CELLS
     - amb_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8
     - fill goes in after routing, and these carry no Metal2. amb_fill_1 is the only one-site master, so it fills every one-site gap. The kit's decap cells are left out because they break M1.b.
   * - TIEHI_CELL_AND_PORT, TIELO_CELL_AND_PORT
     - amb_tiehi HI, amb_tielo LO
     - set with override, because the platform's config.mk sets the kit's ties after the design's config.mk is read
   * - POST_PDN_TCL
     - block/straps.tcl
     - no TopMetal1 strap may come within 0.21 um of a bias slice
   * - OR_SEED
     - 7
     - repeatable detailed routing

filler_placement takes the fill masters widest first whatever their order in the list, and of two masters of the same width the one listed first. On the routed database of run A it placed the same fill with the list in either order, and with sg13g2_fill_1 added it placed nine amb_fill_1 when amb_fill_1 came first and nine sg13g2_fill_1 when the kit's cell came first. sg13g2_fill_1 is therefore left out of the list.

The ties are written instances, so dont_touch covers them, and repair_tie_fanout in the floorplan step keeps them as written. In an OpenROAD run of the netlist without dont_touch, repair_tie_fanout replaced each tie with a new one named after its load (in_buffer_2 and en04f_buffer_1), which the instance check would report. The Liberty marks every slice dont_use, and repair_tie_fanout used amb_tiehi and amb_tielo all the same.

Decks
-----

``make decks`` runs the pitch, pins, taps, bias and lvsbias decks on the final GDS with the project's and the kit's schematics and LEF (lvsbias with block/ambledeck_block.v too), compares the bias deck's trace with the kit's LVS extraction, and fails on any finding. On the build of run C all five pass and the traces agree. Pitch and pins judge the 111 placed cells (56 of them ambledeck slices, end caps and fill included), each in its own frame and on the site and row grid. The kit's cells pass the pitch deck. In the pins deck they have findings of their own (pins of sg13g2_buf_1, sg13g2_and2_1 and sg13g2_or2_1 without an access point on the slice track grid), which are reported and never required. The taps deck finds no LU.a or LU.b marker on the whole block. lvsbias judges the mirror's 6 devices and the 10 throttle devices of the five stages.

block/protect.tcl connects the rails before it sets dont_touch, because global_connect skips dont_touch instances. block/check_instances.tcl stops the flow before the final database is written if an instance of the netlist is missing.

Results
-------

Run C is ``make block`` on commit 5e28849, on 20 December 2026 on the 8-core machine held to six cores with NUM_CORES = 2, with the committed Liberty files, which ``make char`` on that tree wrote again unchanged. The routed check is that of the ``signoff run`` on the same build. Runs A and B were made on the block before amb_biastap, amb_dlyprog_1 and the mux joined it (commit 88caeef, a core of 102 sites), and are not repeated here.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die area
     - 5537.5 um2 (104.64 um by 52.92 um)
   * - core area
     - 1045.1 um2 (69.12 um by 15.12 um)
   * - cell area, without fill
     - 529.8 um2
   * - utilisation
     - 50.7 %, reported by the flow as 51 %
   * - fill
     - 16 amb_fill_1, 8 sg13g2_fill_2, 13 sg13g2_fill_4 and 25 sg13g2_fill_8 (515.3 um2)
   * - wire length
     - 512 um (Metal2 196 um, Metal3 279 um, Metal4 35 um), 145 vias
   * - flow time
     - 24 s in the flow's own steps, by the elapsed times in their logs
   * - routed check
     - every drawn library cell used in the block, the kit's DRC and LVS clean (15 of 15 items)

The core is wider than the cells need because the bias run takes 60.48 um of the bottom row and both TopMetal1 straps must stand right of it. The bias deck and lvsbias pass on the routed block, and the bias deck's trace of NBIAS and PBIAS agrees with the kit's LVS extraction (17 and 16 terminals). A Metal2 wire across a bias track would join its net to the bias net, which the bias deck reports as rail_touch, so no Metal2 crosses a track. How each signal leaves the run was not examined on this build.

