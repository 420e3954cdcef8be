Routed block
============

The routed block places and routes every drawn slice with OpenROAD-flow-scripts on the ihp-sg13g2 platform, so that the slices are shown to work in an ordinary flow next to the kit's cells. The netlist, block/ambledeck_block.v, is written by hand and the flow takes it as it stands, without synthesis. ``make block`` builds the cells and runs the flow afresh in build/block. The routed check of ``signoff run`` judges the final database and GDS, and the flow's own ``make lvs`` is not used.

Netlist
-------

IN passes through a kit buffer into a chain of two amb_throttle_1 on one amb_biasmirror, with D1 after the first stage and D2 after the second. NBIAS and PBIAS are internal nets that join the mirror and both stages. Each enable decodes IN, D1 and D2 as in the control unit, through two amb_stepdec_1 in series, with sg13g2_inv_1 for the complements. amb_holdfix_1 delays EN0, and a sg13g2_buf_1 drives every output. The netlist holds 26 instances, and 13 amb_tap are added by the flow.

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
   * - EN0
     - output
     - not IN, not D1, not D2, delayed by amb_holdfix_1
   * - EN04R
     - output
     - IN, not D1, not D2
   * - EN08N
     - output
     - IN, D1, not D2
   * - EN12
     - output
     - IN, D1, D2
   * - EN08P
     - output
     - not IN, D1, D2
   * - EN04F
     - output
     - not IN, not D1, D2

Floorplan
---------

The core holds four rows of 102 sites (48.96 um by 15.12 um). Its lower left corner is at (17.76, 18.90) um, on the site grid and on a multiple of the row height, inside a die of 84.48 um by 52.92 um that leaves room for the platform's power ring. Every routing layer gets vertical tracks at x = 0.24 + 0.48 k um and horizontal tracks at y = 0.42 k um (block/make_tracks.tcl). Note that the platform's own make_tracks.tcl is not used, because it puts the Metal2 tracks at a pitch of 0.42 um from x = 0.

The bias slices form one run of 37.44 um in the bottom row, amb_biasmirror followed by two amb_throttle_1, with an amb_tap at each end. block/tapcell.tcl places the mirror and both stages and fixes them before any other cell is placed. NBIAS and PBIAS are joined by abutment along their tracks, and both nets are marked special so that neither router adds a wire to them. No pin is placed on the bottom edge, so no signal has to cross the run. VCTRL enters on Metal3 from the left edge at y = 20.58 um, level with the mirror's VCTRL pin, and drops onto it through one Via2.

The same script calls tapcell with amb_tap, which puts a tap at both ends of every row and others on a 19.2 um checkerboard, one of which lands on the right end of the bias run. The flow stops if that tap is missing or if two taps in a row are more than 38 um apart. The power grid is the platform's with smaller strap pitches for the small core. The TopMetal1 straps have a pitch of 10 um and an offset of 40.8 um, so that both straps and their rail via stacks lie right of the bias run, and the TopMetal2 straps a pitch of 10 um and an offset of 2 um. The nearest strap edge is 1.30 um past the end of the bias tracks. A rail via stack beside a bias track would leave its Metal2 pad 0.175 um from the track, against 0.21 um (M2.b).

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
     - sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8
     - fill goes in after routing, and these carry no Metal2. The kit's decap cells are left out because they break M1.b.
   * - OR_SEED
     - 7
     - repeatable detailed routing

Decks
-----

``make decks`` runs the pitch, pins and taps decks on the final GDS with the project's and the kit's schematics and LEF, and fails on any finding. In the build of 2026-12-20 all three pass. Pitch and pins judge the 82 placed slices (29 of them ambledeck slices), each in its own frame and on the site and row grid; the kit's cells have findings of their own (the one-site fill width, pins of sg13g2_buf_1 and sg13g2_inv_1 without an access point on the slice track grid), which are reported and never required. The taps deck finds no LU.a or LU.b marker on the whole block.

block/protect.tcl connects the rails before it sets dont_touch, because global_connect skips dont_touch instances. block/check_instances.tcl stops the flow before the final database is written if an instance of the netlist is missing.

Results
-------

Run A is ``make block`` on 20 December 2026 on the 8-core machine, held to six cores (``taskset -c 2-7``, NUM_CORES = 6), on commit 28936c8 with the block added. Run B is the flow alone on the same tree, held to two cores (``taskset -c 2,3``, NUM_CORES = 2). Both runs wrote the same database at every step.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - die area
     - 4471 um2
     - A
   * - core area
     - 740.3 um2
     - A
   * - cell area, without fill
     - 404.6 um2
     - A
   * - utilisation
     - 54.7 %
     - A
   * - wire length
     - 334 um (Metal2 146 um, Metal3 160 um, Metal4 27 um), 102 vias
     - A
   * - flow time
     - 81 s for ``make block`` with the cells, 17 s in the flow's own steps
     - A
   * - flow time on two cores
     - 89 s for the flow alone
     - B
   * - Metal2 detour around the bias slices
     - one net
     - A
   * - routed check
     - LVS 136 devices match, the kit's DRC no violation
     - A

No Metal2 crosses a bias track. The A and X pins of both stages are reached through Via1 pads and short Metal2 stubs between the tracks. in_buffered leaves the run on Metal4 at x = 48.24 um, and D1 on a 1.26 um Metal3 jog at x = 51.60 um across the PBIAS track and the VDD rail. D2 is the one Metal2 detour, because it runs 1.44 um along the stage at y = 21.42 um and climbs at x = 56.88 um, over the end tap and clear of the tracks. The routed check reports each cell of the library that is not drawn yet as an error, which stands in signoff/pending until the cell is drawn and placed in the block.
