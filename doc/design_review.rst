Design review
=============

The plan (ambledeck architecture) was reviewed before any design work, against concrete failing cases. Findings R1 to R11 and m1 to m7 come from that review (Design review of the first-release plan), and the plan carries their fixes. Where one of them rests on a run, the kit's own cells or rules stood in for the ambledeck cells. S1 and S2 come from a second review that was filed as an issue. Their fixes are carried by this manual (the CI and decks chapters), not by the plan. N1 was found by the pre-layout sweeps that sized the throttle stage, and the plan now makes one step of one amb_throttle_1. T1 to T3 come from the review of that change (Review of the one-stage step), P1 to P3 from a probe of the stock flow on a block of throttle stages (Flow probe of the routed block), and A1 to A7 and M1 from measurements on the landed library and the review of the one-site pitch that followed them (Review of the one-site pitch, with two measurements). B1 comes from an issue filed against the decode of the routed block. The first review did not simulate the throttle stage or the mirror's headroom, did not time the flow or the sign-off LVS, and did not try OpenROAD pin access on a slice. The throttle stage and the mirror were first simulated for N1, pre-layout, and the rest is first measured by the work that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - On a rise of IN, EN0 passes through amb_inv_1 and a decoder, so it falls one inverter delay after EN04R rises. With sg13g2_inv_1 and sg13g2_nor2b_1 as stand-ins and 5 fF per enable, three of six changeovers overlapped by 8.5 ps at tt and 12.4 ps at ss, against the specification's gap of 20 ps. A balanced gate cannot give 20 ps on both edges of D1.
     - serious
     - Every decoder input passes through the same number of gates, and amb_stepdec_1 is skewed to fall faster than it rises. The gap is sized and measured on the extracted macro.
     - char/size_decoder.py, pre-layout: the least gap is 37.3 ps (tt, VCTRL 0.50 V, EN0 to EN04R) with 5 fF per enable and the skewed amb_stepdec_1. Not built yet: spec row "step enables do not overlap" on the extracted amb_ctrlunit3.
   * - R2
     - At VCTRL = 0.50 V the step is 2.0 ns, and IN high for 1.0 ns leaves the delay line in state (0, 1, 0) for about 1 ns. With two-input decoding, EN0, EN08N and EN08P are then high together, and state (1, 0, 1) raises EN04R, EN04F and EN12. At power-up with VCTRL below threshold, D1 and D2 can take any value.
     - serious
     - Every enable decodes all three inputs through two amb_stepdec_1 in series, so the unreachable states raise no enable.
     - not built yet: spec row "one enable at a time", with short IN pulses and a VDD ramp
   * - R3
     - The two rows of the macro share VSS, so the NWell of the logic row (y = -4.17 um to -1.75 um) is a separate well without an ntap. The kit's LU.a grows ntaps only inside their own NWell and flags every PMOS of the logic row. The planted fault that removes a tap could then never turn a pass into a fail.
     - serious
     - Each row has amb_tap at both ends, with taps at most 38 um apart. The taps deck measures inside the device's own well.
     - The taps case lua_foreign_well (an untied well 1.24 um from a tapped one), flagged by the taps deck and by the kit's run_drc.py alike (tests/test_decks_taps.py). Not built yet: the kit's DRC on amb_ctrlunit3.
   * - R4
     - A straight-line check of 20 um disagrees with the kit at the limit. The kit's LU.b did not flag N+ at (19.0, 7.87) um from a ptap corner (20.57 um in a straight line), nor an N+ strip from 19.5 um to 25.0 um. Its LU.a did not flag P+ at (15, 15) um, and it flagged every P+ when the ntap had no Cont. LU.a runs only in the kit's maximal DRC deck (without --table).
     - serious
     - The taps deck implements LU.a and LU.b the way the kit does. Cases on both sides of each limit cover the diagonal, the strip, a tap without Cont and an untied well, and they are compared with the kit's DRC run without --table.
     - tests/test_decks_taps.py: 16 taps cases, each also run through run_drc.py without --table. Fourteen agree, among them the diagonal, the strip and the octagon corner, and two (a ptap without Cont, an N+ tie in a pSD notch) stay in as listed misses, because the deck counts no tap without Cont.
   * - R5
     - Bias tracks drawn as Metal2 pins in every slice give amb_inv_1 seven LEF pins against four ports in its CDL, Verilog and Liberty views, so the lef and liberty checks fail on every slice. Tracks without pins leave inner wires ending on a row cell's side, and in a routed block an unconnected feed-through that abuts an NBIAS pin is a short.
     - serious
     - Only the bias slices (amb_biasmirror, amb_throttle_1 and amb_dlyprog_1) carry the tracks, as pins in every view. Every other slice draws no Metal2 at the track positions.
     - signoff lef, lvs and liberty, which pass on every drawn cell, those without tracks and amb_throttle_1, amb_biasmirror, amb_biastap and amb_dlyprog_1 with tracks as pins, and tests/test_layout.py, which holds the slices without tracks to no Metal2 on the track rows.
   * - R6
     - lclayout 0.0.18 always inserts well taps, and when it cannot connect them it warns "Well-taps could not be routed" and still exits with status 0. A tapless slice therefore comes out tapped or untapped by chance.
     - serious
     - The build strips the taps that lclayout inserts and fails on that warning.
     - tests/test_lclayout.py (tap stripping and the failing warning)
   * - R7
     - A single contacted gate needs 1.02 um with half of Act.b at each edge, not 0.51 um, so no slice with a gate fits in one 0.96 um pitch. amb_inv_1 becomes 1.92 um wide against 1.44 um for the kit's inverter, and the hold-fix cell 4.80 um against 4.32 um for sg13g2_dlygate4sd3_1.
     - serious
     - The geometry table was corrected to a 0.96 um pitch, so every slice with a gate was at least 1.92 um wide. A1 replaces that pitch with one site. The area deck reports the padding forced by the pitch apart from the width the layout could give back.
     - A1 for the pitch. Not built yet: the area deck report and the amb_ctrlunit3 area goal.
   * - R8
     - The CI budget added up to 60 minutes with 5 minutes of margin, on 8 cores only. Characterisation on a 7 x 7 grid takes 25 to 120 core-minutes, and sign-off runs six faults in three rounds, so the whole run takes about 150 minutes on 2 cores.
     - serious
     - The budget is kept in core-minutes, with a 5 x 5 grid and each fault narrowed to one item, and one CI run held to two cores is recorded. S1 revises the totals.
     - The two-core run recorded in the CI chapter (commit f2a5e7c, 2444 s on two cores, 71.8 core-minutes of CPU time), made again whenever a step grows.
   * - R9
     - No row carried the step-time target. A stage of 0.133 ns at the top of the range with a tuning range of 4.0 passes every row and gives a step of 1.6 ns at 0.50 V, which is 20 % short of 2.0 ns.
     - serious
     - Step-time rows are added at both ends of the VCTRL range, and the tuning range is at least 5.
     - not built yet: spec rows "step time, fast end" and "step time, slow end"
   * - R10
     - The stock flow places fill after detailed routing. A fill slice with full-width Metal2 strips would land on routed Metal2, and beside a throttle stage its strip is a bias net, so a crossing signal is shorted.
     - serious
     - Fill, tap and end-cap slices carry no Metal2, as in R5.
     - The block fills with amb_fill_1 and the kit's sg13g2_fill_2 to sg13g2_fill_8, which draw no Metal2, and its routed check passes.
   * - R11
     - The stock flow buffers input ports, so VCTRL would reach the mirror through the drains of a kit buffer at about 1.2 V instead of at the control voltage. The resizer may also repair NBIAS and PBIAS.
     - serious
     - The flow sets DONT_BUFFER_PORTS = 1 and marks VCTRL, NBIAS and PBIAS dont_touch before the first resizer step.
     - block/config.mk and block/protect.tcl (DONT_BUFFER_PORTS = 1, dont_touch before the floorplan's resizer pass), and the routed check. Not built yet: the bias deck on the routed block.
   * - m1
     - The pins deck counted any two track crossings. With bias tracks at y = 0.84, 1.68 and 2.94 um, only y = 1.26, 2.10 and 2.52 um could hold a legal Via1 pad (M2.b, M2.c1, M2.d), and at 1.26 um two pins 0.48 um apart cannot both be reached.
     - minor
     - The bias tracks move to y = 0.42 um and 3.36 um, which the rails already spoil for pin access. An access point needs a legal Via1 pad, and the count per pin is reported.
     - tests/test_decks_pitch_pins.py: a pin with one legal access point, a Metal2 pad 0.205 um and 0.21 um from a bias track, and the access points of every drawn slice (at least one per pin, two as the goal. amb_inv_1's A has one, because lclayout draws it as one 0.30 um pad).
   * - m2
     - A deck that stops on a missing layer fails on amb_fill_1 (no GatPoly) and on every kit cell (no Metal2). A deck that treats a missing layer as empty passes GatPoly on a wrong datatype with zero gates.
     - minor
     - The required layers follow from the cell's schematic, and a layer that the kit does not define is an error.
     - Every deck reads the cells' schematics and asks the layers of the device kinds there (decks.rst). The bad-input cases of tests/test_decks_pitch_pins.py and tests/test_decks_taps.py end with exit status 2: a layer the kit does not define, GatPoly on a wrong datatype under an NMOS, each missing required layer, no schematic, a cell without a subcircuit and schematic cards the decks cannot judge. The kit's fill cells (no device) and sg13g2_antennanp (diodes) are judged in reports/stdcell_decks.txt.
   * - m3
     - PBIAS drawn on Metal2 over the Metal1 VDD rail without a via makes no connection, so LVS cannot see the planted fault that moves the bias track onto VDD. A patch to ambledeck/geometry.py would also move every deck with it.
     - minor
     - The bias deck forbids bias Metal2 over a rail's Metal1, and fault patches edit generators only. The expected catch is the bias deck.
     - The bias_on_vdd [[fault]] (tests/faults/bias_on_vdd.patch edits layout/amb_throttle_1.py), caught by the bias deck in the faults check of ``signoff run``, and the bias deck's cases with a track 0.005 um over and clear of its rail (tests/test_decks_bias.py).
   * - m4
     - The bias deck accepted any terminal of the mirror's devices, so VCTRL tied to the drain of the input device passed.
     - minor
     - VCTRL may reach only the gate of the mirror's input device.
     - The vctrl_on_drain [[fault]] (tests/faults/vctrl_on_drain.patch edits layout/amb_biasmirror.py), caught by the bias deck in the faults check of ``signoff run``, and the bias deck's case with VCTRL on the input drain (tests/test_decks_bias.py).
   * - m5
     - Slice rules applied to the top cell of the macro fail by construction, because it is 7.56 um tall.
     - minor
     - Slice rules apply to each placed slice instance.
     - The pitch and pins decks judge each placed slice instance, shown on a two-row case whose off-grid instance alone is flagged, and ``make decks`` runs them on the routed block. Not built yet: the decks on amb_ctrlunit3.
   * - m6
     - The hold-fix minimum and the mirror-current maximum were checked only at the corner where they are easiest to meet. The kit's delay gate is 0.70 times as slow at the fast corner, and an NMOS reference current is 1.5 times as large.
     - minor
     - The limits are set at tt from those ratios (0.50 ns and 6.7 uA). A fast corner comes with a later release.
     - the spec rows holdfix_delay (tt) and mirror_current (tt and ss) of ``signoff run``, on the holdfix and mirror benches
   * - m7
     - A VCTRL range up to 1.10 V exceeded VDD at the slow corner (1.08 V).
     - minor
     - The VCTRL range is 0.50 V to 1.00 V.
     - the throttle_sweep bench, which sweeps VCTRL from 0.50 V to 1.00 V in 0.05 V steps at tt and ss
   * - S1
     - On a two-core machine the CI budget needs at least 94 minutes. The plan's steps add up to 189 core-minutes (3 + 10 + 40 + 8 + 8 + 120), which is 94.5 minutes on two fully used cores against the specification's 60 minutes, and the two-core run was recorded without any limit.
     - serious
     - The budget is at most 100 core-minutes in total, met with shorter transients and shared simulations and without dropping any check. The recorded two-core run must end within 60 minutes.
     - The budget and the recorded runs in the CI chapter of this manual. The two-core run of commit f2a5e7c took 2444 s and 71.8 core-minutes. It is made again whenever a step grows.
   * - S2
     - The bias deck rejects the planned mirror and the routed bias nets. It allows a bias net only on throttle gates and diode-connected mirror devices, but in the mirror PBIAS also reaches the drain of the input NMOS at VCTRL and the gate of the PMOS that copies the current, and NBIAS reaches the drain of that PMOS. In the routed block the bias nets are ordinary signals and Metal2 is the vertical layer, so a Metal2 bias wire that crosses a rail breaks the rule against bias Metal2 over a rail's Metal1.
     - serious
     - The bias deck lists the mirror terminals allowed on each bias net. PBIAS may reach the throttle PMOS gates, the gate and drain of the diode PMOS, the drain of the input NMOS and the gate of the copy PMOS. NBIAS may reach the throttle NMOS gates, the gate and drain of the diode NMOS and the drain of the copy PMOS. VCTRL may reach only the gate of the input NMOS. In the routed block the bias nets cross rails on Metal4 only, by routing layer limits on those nets, so the rule against bias Metal2 over a rail's Metal1 holds in the slices and in the block.
     - The bias deck's cases (tests/test_decks_bias.py) with the listed mirror terminals passing and each unlisted one failing, and ``make decks``, which runs the bias deck on every slice, on the rows and on the routed block. The routed block joins its bias nets by abutment in one run, so no bias net is routed there and the Metal4 crossing is not exercised.
   * - N1
     - Found while sizing the throttle stage, by pre-layout sweeps with 2.5 fF on n1. A group of three amb_throttle_1 cannot reach the 0.40 ns fast step. With both throttle gates at the rails, the widest strips the slice allows and throttle L of 0.30 um, the group takes 0.65 ns at tt. A tuning range of 5 needs the throttle current to rise about 7.5 times from VCTRL 0.50 V to 1.00 V, which the mirror gives only at about 2 uA, where the group takes 4.8 ns.
     - serious
     - One amb_throttle_1 makes one step, as in the reference design. The throttles sit at the rails, the switches are small, and the throttle current is a fixed multiple of the mirror's branch current. On the extracted cells one stage takes 0.369 ns on its slower edge at VCTRL 1.00 V and 2.13 ns on its faster edge at 0.50 V (tt).
     - rows stage_step_fast and stage_step_slow on the throttle_sweep bench. Not built yet: the locked rows step_time_fast and step_time_slow on the extracted amb_ctrlunit3.
   * - T1
     - The narrow-width shift of the threshold acts in opposite senses for NMOS and PMOS and changes with gate drive. With narrow throttle fingers against a wide diode, tf/tr of a stage drifted from 1.38 at VCTRL 1.00 V to 1.95 at 0.50 V (tt), and no fixed trim brought every point within 10 %.
     - serious
     - Narrow fingers against wide diodes are kept, with both diodes 5 um long and the N diode trimmed (MND 0.64 um), and the inverter threshold set for equal edges at 0.50 V. The drawn cells give at most 5.5 % rise and fall mismatch and 5.9 % current mismatch over the range at tt and ss.
     - rows rise_fall_mismatch (throttle_sweep) and bias_match (mirror) at tt and ss, on the extracted cells
   * - T2
     - The throttle drain swings about 0.5 V from triode at each edge and couples charge into the bias nets. Without a capacitor NBIAS rose by up to 43 mV at VCTRL 0.50 V (tt), the edge was 815 ps with the mirror against 1201 ps with the bias held, and two stages on one mirror differed by 13 %.
     - serious
     - NBIAS carries a PMOS capacitor to VDD (2.0/5 um) and an NMOS capacitor to VSS (1.6/5 um) in amb_biasmirror. PBIAS needs none, because the gates of MPD and MPC hold it. Each edge of both stages at 0.50 V is within 4.2 % (tt) and 3.3 % (ss) of the held-bias edge on the extracted cells.
     - row held_bias on the throttle_held bench, tt and ss, both stages
   * - T3
     - With N and P 20 % apart, sizing the slower edge to 0.40 ns at VCTRL 1.00 V leaves the faster edge at 1.67 ns at 0.50 V, short of 2.0 ns. Each edge needs a range of 5.5 at the 10 % mismatch limit.
     - serious
     - The fast row takes the slower edge and the slow row the faster edge, and each edge has its own range row: at least 5.5 at tt and 5 at ss. The extracted cells give 5.87 and 6.14 (tt) and 5.32 and 5.35 (ss).
     - rows stage_step_fast, stage_step_slow, rise_range_tt, fall_range_tt, rise_range_ss and fall_range_ss on the throttle_sweep bench
   * - P1
     - The power grid of the stock flow drops a via stack on each rail where a TopMetal1 strap crosses it. Its Metal2 pad, 0.29 um long across the rail, ends 0.175 um from the NBIAS or PBIAS track against M2.b (0.21 um). The kit's DRC found six such errors on a probe block, and the detailed router reported none.
     - serious
     - Rail via pads 0.20 um across the rail (0.22 um from the track), or straps kept off the bias slices.
     - The block keeps its TopMetal1 straps off the bias slices (block/pdn.tcl), and block/straps.tcl stops the flow when a strap comes within 0.21 um of a slice with an NBIAS pin (tests/test_block.py). The kit's DRC on the routed block, in the routed check of ``signoff run``, finds no violation.
   * - P2
     - NBIAS and PBIAS crossed rails on Metal2 in every variant of the probe: from the die edge across the VSS rail, and across a shared VDD rail between a normal and a flipped row. The placer split four bias slices 3 + 1 over two rows.
     - serious
     - The bias slices are placed as one contiguous run in one row and fed along their tracks, or the bias nets are routed first on Metal3 and Metal4.
     - The mirror and both stages stand as one fixed run in one row, NBIAS and PBIAS are special nets joined by abutment only, and VCTRL enters on Metal3 level with the mirror's pin (doc/block.rst). The routed check passes. Not built yet: the bias deck on the routed block.
   * - P3
     - Timing-driven global placement removed the kit buffers on IN and OUT despite DONT_BUFFER_PORTS = 1, and dont_touch on the nets kept only the input buffer.
     - serious
     - GPL_TIMING_DRIVEN = 0, or dont_touch on the instances.
     - block/config.mk sets GPL_TIMING_DRIVEN = 0 and marks every written instance dont_touch, and block/check_instances.tcl stops the flow when the routed netlist lacks a written instance.
   * - A1
     - On the two-site pitch amb_stepdec_1 was 2.88 um wide against 2.40 um for sg13g2_nor2b_1, 1.20 times the area for the same function. amb_inv_1 would be 1.92 um against 1.44 um, amb_tap spent two sites on one tap pair, and no slice could close a one-site gap beside a kit cell in a shared row.
     - serious
     - The width pitch is one site (0.48 um), as in the kit's rows. The planted fault makes a slice half a site off pitch.
     - ambledeck/geometry.py (PITCH = SITE), tests/test_geometry.py, the pitch deck cases at 0.005 um and half a site off (tests/test_decks_pitch_pins.py) and the off_pitch [[fault]], caught by the faults check of ``signoff run``. The width of each slice before and after, with the kit's cell of the same job, is in the cells chapter.
   * - A2
     - The pins deck called 215 of 283 kit pins inaccessible that OpenROAD's pin access reached and routed. 119 have no crossing of the slice track grid, and 96 were refused because the deck held the whole Via1 Metal1 pad inside the pin, which the router lets overhang. The router also dropped amb_throttle_1's X at y = 0.84 um and 2.94 um beside the bias tracks, where the deck kept them.
     - serious
     - An access point needs the Via1 cut inside the pin, and a Metal1 pad that overhangs the pin keeps M1.b from other Metal1. A Metal2 pin is reached on Metal2, and the Metal2 pad lies along Metal2. The deck's points on a slice must be a subset of the router's.
     - tests/test_decks_pins_router.py runs OpenROAD's pin_access on every drawn slice and on the pins cases, and shows pin by pin that the deck's points are a subset of the router's. The pins cases cover the overhang at 0.18 um and 0.175 um, a pad beside a bias track at 0.205 um and 0.21 um, and a Metal2 pin (tests/test_decks_pitch_pins.py).
   * - A3
     - lclayout's unit cell width is its column pitch. Set to one site, it drew an inverter 0.96 um wide with Activ and Metal1 0.075 um from the sides, so two such cells abut at 0.15 um (Act.b 0.21 um, M1.b 0.18 um), and the diffusion between two gates was 0.35 um where a contact needs 0.38 um. Without a pSD strip under VSS from the run script, a one-site tap between two lclayout cells kept 0.223 um2 of pSD (pSD.k 0.25 um2).
     - serious
     - lclayout keeps a column pitch of its own. The run script pads the outline to the least whole number of sites that keeps Activ 0.105 um (P+ 0.11 um) and Metal1 0.09 um from the sides, and draws the pSD strip under VSS.
     - tests/test_lclayout.py, which builds the lclayout inverter and runs the kit's DRC on it beside itself, beside amb_tap and beside sg13g2_inv_1
   * - A4
     - The block joins bias nets by abutment, so amb_dlyprog_1 must join the bias run of the control unit. The mirror, two stages, three more stages and the mux are over 49 um between taps against 38 um, and a tap may not stand inside a run. A second mirror alone with amb_dlyprog_1 is already 40.8 um.
     - serious
     - amb_biastap, a tap pair that carries NBIAS and PBIAS as pins, splits a bias run. It is built with amb_dlyprog_1.
     - amb_biastap splits the routed block's bias run between the second stage and amb_dlyprog_1 (block/tapcell.tcl, FLW 901 and 904), and the routed check of ``signoff run`` runs the kit's DRC and LVS on that block. The taps deck judges the block and three rows with amb_biastap (tests/test_decks_taps.py), and the kit's maximal deck judges the rows (tests/test_kit_drc.py).
   * - A5
     - Each enable is S2(S1(a, b), c), and only inverters are at hand to balance it. Counting cells, EN12 and EN0 cannot be balanced. Counting stages, EN04R, EN08N, EN08P and EN04F cannot, because input A of a decoder passes one more stage than input B. The remaining inverter of imbalance overlapped by 12.4 ps at ss in R1.
     - serious
     - The decoder inputs are matched in delay, not in gate count, and the skew of amb_stepdec_1 covers the remaining imbalance, judged on the extracted macro.
     - char/size_decoder.py, pre-layout (R1). Not built yet: spec row "step enables do not overlap" on amb_ctrlunit3 at tt and ss.
   * - A6
     - block/tapcell.tcl took amb_tap as the end cap and relied on 2 x 19.2 um equalling one tap plus the bias run. With a one-site tap and a 36.48 um run the next tap lands 1.44 um past the run's end, and with amb_endcap as end cap no tap stands at the run's left end, so devices are about 37 um from a tap.
     - serious
     - The run's two end taps are placed with the run as fixed cells before tapcell, and the block checks the tap-to-tap gap around the run.
     - The run's end taps are written instances (block/ambledeck_block.v), placed and fixed with the run before tapcell. block/tapcell.tcl stops the flow when the run lacks a tap at either end or a row has more than 38 um between taps or 19 um from an end to a tap (tests/test_block.py), and the routed check of ``signoff run`` runs the kit's DRC and LVS on the block.
   * - A7
     - The kit's maximal deck flagged pSD.c at the outer side of amb_biasmirror and amb_holdfix_1 standing alone: P+ Activ 0.105 um from the side and pSD 0.07 um past it give 0.175 um against 0.18 um. The drc item of ``signoff run`` judges each tapless slice between taps, whose pSD covers the side, so it passed both.
     - serious
     - P+ Activ keeps at least 0.11 um from each side (layout/draw.py, P_MARGIN). A pending row whose reason starts with 'tool:' records the limit of the drc item, and a test that runs the kit's maximal deck on each slice alone stands in.
     - tests/test_kit_drc.py and the row drc:alone in signoff/pending
   * - M1
     - At VCTRL = 0.50 V the stage's rise and fall mismatch under local mismatch is 39.9 % worst of 30 samples (100 samples: mean 16.7 %, sigma 8.3 %). The throttles give about 80 % of the variance, then the output inverter's NMOS and the mirror's NMOS diode. Longer throttles lose the tuning range, and the best point that kept every other row reached about 27 % worst of 30 with a mirror twice as wide. Throttles made scaled copies of their diodes reached 29.7 %.
     - serious
     - None by sizing. The row stays a listed miss, and the stage is not enlarged for it. Meeting 10 % needs about 100 uA of mirror current or a trim, in a later release.
     - the row ambledeck:spec:mismatch_sampled in signoff/pending, with its value
   * - B1
     - The routed block decodes as the control unit with its fan-out. EN08N stays below VDD/2 at the fast end of VCTRL, and light wiring misses the 20 ps gap.
     - serious
     - None yet
     - signoff/pending, step_time_fast and enable_gap
