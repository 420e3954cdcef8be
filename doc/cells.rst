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
     - a multiple of 0.96 um (two sites)
     - a slice one site off pitch can be detected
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
     - none except in amb_tap
     - LU.a and LU.b (20 um) set the tap spacing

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
     - 0.96 x 3.78
     - layout/amb_tap.py
     - It holds no transistor, and lclayout lays out transistor netlists only.
   * - amb_throttle_1
     - 3.84 x 3.78
     - layout/amb_throttle_1.py
     - lclayout cannot draw the bias tracks. It routes Metal2 freely and has no fixed pin track, and it puts pins on its own grid (x = 0.96 k um with this technology), off the vertical tracks.

amb_tap
~~~~~~~

An ntap1 lies under VDD and a ptap1 under VSS, each an Activ strip 0.30 um tall across the full width with a contact on each site centre, as in the kit's cells. The ptap has its own pSD, 0.03 um past the strip. To LVS both taps are wires, so the schematic has the two ports and no device.

amb_throttle_1
~~~~~~~~~~~~~~

The stage is a throttled inverter followed by a plain inverter (Stepwise Pad Driver in Deep-Submicron Technology, section 3.3). The switch transistors on A sit next to the rails, and the throttle transistors next to the output node n1, so the bias contacts of the throttles can lie near the rails, clear of the band in the middle of the slice that carries the input pad and the n1 wire. The N and P throttle gates are split at that band. Each is contacted towards its rail and reaches its bias track through Via1 and a Metal2 tab. The plain inverter has a strip of its own, 0.21 um from the first.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - shape
   * - A
     - Metal1
     - pad in the band at y = 1.68 um over the tracks x = 0.24, 0.72 and 1.20 um
   * - X
     - Metal1
     - drain strap, widened over the track x = 3.12 um from y = 1.26 to 2.10 um
   * - NBIAS, PBIAS
     - Metal2
     - edge-to-edge tracks at y = 0.42 and 3.36 um
   * - VDD, VSS
     - Metal1
     - rails

A strip narrower than one contact with its Activ enclosure (0.30 um) is widened to 0.30 um around each contact, and its gates then stand 0.07 um (Gat.d) clear of the widened Activ. The generator checks its own limits: an N strip ends 0.31 um below the NWell and a P strip starts 0.31 um inside it, and the bias via finds room between the rail contact and n1. One run of the kit's DRC (run_drc.py, without --table and without density) on a row of six variants between two amb_tap found no violation. The variants covered throttle lengths of 0.30 um and 0.70 um and strip widths from 0.15 um to 0.66 um (N) and 0.15 um to 0.95 um (P).

Throttle stage sizing
---------------------

The sizes below are pre-layout. They were found by two passes of ngspice sweeps with the kit's models, and the second pass follows the device order and the strip limits of the drawn slice. The mirror is the one the next slice will draw, and it is sized here because the stage cannot be sized without it. The sweeps used 2.5 fF of wiring on n1 and 1.5 fF on X, where the netlist that the pex check of ``signoff`` extracts from the drawn slice has 0.71 fF on n1 and 0.38 fF on X, so the delays below are pessimistic. The locked rows are judged later on the extracted netlists.

Circuit
~~~~~~~

The stage is a current-starved inverter followed by a plain inverter. The
switches sit next to the rails and the throttles next to node n1. MPS
connects VDD to p1 and MPT connects p1 to n1. MNT connects n1 to n2 and MNS
connects n2 to VSS. MPI and MNI restore the edge from n1 to X, so X follows A
after one stage delay. The mirror turns VCTRL into PBIAS and NBIAS. MNR sinks
the reference current from the PMOS diode MPD, which sets PBIAS. MPC copies
that current into the NMOS diode MND, which sets NBIAS. A rising VCTRL raises
both throttle currents and shortens the delay.

Sizes
~~~~~

All devices are single finger. Throttle and switch of one polarity share one
diffusion strip and so have the same width.

======  ===============  ============  ======  ======
Device  Cell             Role          W (um)  L (um)
======  ===============  ============  ======  ======
MPS     amb_throttle_1   P switch      0.15    0.13
MPT     amb_throttle_1   P throttle    0.15    0.30
MNT     amb_throttle_1   N throttle    0.30    0.70
MNS     amb_throttle_1   N switch      0.30    0.13
MPI     amb_throttle_1   inverter      0.30    0.13
MNI     amb_throttle_1   inverter      0.15    0.13
MNR     amb_biasmirror   VCTRL input   0.15    5.00
MPD     amb_biasmirror   P diode       2.75    5.00
MPC     amb_biasmirror   copy          2.05    5.00
MND     amb_biasmirror   N diode       1.24    5.00
======  ===============  ============  ======  ======

Hand calculation
~~~~~~~~~~~~~~~~

The stage delay is the time the throttle current I needs to swing n1 by half
the supply, t = Q / I with Q = C VDD/2. Node n1 carries 2.5 fF of wiring,
the gates of MPI and MNI and the drains of MPT and MNT. At VCTRL 0.50 V the
simulated delay and current give Q = 2.6 fC at tt, which is C = 4.3 fF.

A group of three stages is to take 0.40 ns at VCTRL 1.00 V, which is 133 ps
per stage. Even without any fixed delay this needs
2.6 fC / 133 ps = 19 uA in each throttle. With both throttle gates tied to
the rails, the widest strips and throttle L of 0.30 um, the falling group
still takes 0.65 ns, because the P throttle in series with its switch cannot
charge n1 fast enough. The fast step is therefore out of reach for this
topology and load at any bias.

The tuning range sets the sizes instead. The simulated charge Q grows by
about 30 % from VCTRL 0.50 V to 1.00 V at both corners. A delay range of 5
with 15 % margin therefore needs a throttle current ratio of about 7.5 at
both corners. The current of MNR alone rises 5.8 times at tt and 5.2 times
at ss. The P mirror widens this ratio, because the narrow, short MPT has a
higher threshold than the wide, long MPD. The replica currents rise 8.0
times at tt and 7.5 times at ss. The same effect is stronger for short NMOS
devices, so MNT is long and MND is wide, which keeps the N ratio within 5 %
of the P ratio.

The wide MPD also sets the headroom. PBIAS stays at 0.51 V at tt and 0.45 V
at ss with VCTRL at 1.00 V, so MNR stays close to saturation and the delay
keeps falling at the top of the range. The throttle current is then 2.2 uA
at tt. MPC copies MPD at a ratio of 0.75, and the mirror draws 2.9 uA in MNR
and 2.1 uA in MPC, 5.0 uA in all. The slow step follows from the low current
and is far above its 2.0 ns limit. MPI is twice as wide as MNI, which
balances tplh and tphl.

Simulated figures
~~~~~~~~~~~~~~~~~

The table below was made with ``python3 char/size_throttle.py`` from the
repository root. Each row is one ngspice run of a chain of five stages on one
mirror. Stage 3 is the stage under test and stages 2 to 4 form the group.
Every n1 carries 2.5 fF and every stage output 1.5 fF of wiring. In and Ip
are the currents of replica throttles behind closed switches on NBIAS and
PBIAS with their drains at VDD/2. Imir is the mirror supply current and step
is the group delay averaged over both edges. dN and dP are the largest
deviations of NBIAS and PBIAS from their quiescent values during the edges.
The input half period is 120 ns, so that the slowest edge clears the chain.
The step figures take the worse edge.

====== ===== ====== ====== ====== ===== ===== ===== ===== ===== ====== ===== =====
corner VCTRL tplh   tphl   delay  mism  In    Ip    match Imir  step   dN    dP
\      V     ns     ns     ns     %     uA    uA    %     uA    ns     mV    mV
====== ===== ====== ====== ====== ===== ===== ===== ===== ===== ====== ===== =====
tt      0.50   9.20   9.48   9.34   2.9 0.277 0.270   2.5  0.86  27.92   6.5   1.7
tt      0.55   6.78   6.82   6.80   0.6 0.389 0.386   0.9  1.14  20.31   7.7   2.0
tt      0.60   5.22   5.16   5.19   1.2 0.524 0.525   0.2  1.47  15.50   9.1   2.2
tt      0.65   4.16   4.06   4.11   2.4 0.680 0.687   1.0  1.83  12.28  10.4   2.4
tt      0.70   3.42   3.30   3.36   3.4 0.856 0.869   1.5  2.24  10.04  11.8   2.7
tt      0.75   2.87   2.76   2.82   4.0 1.050 1.070   1.9  2.67   8.42  13.2   2.9
tt      0.80   2.47   2.36   2.41   4.5 1.260 1.286   2.0  3.13   7.21  14.6   3.1
tt      0.85   2.16   2.06   2.11   4.8 1.481 1.513   2.1  3.62   6.30  16.0   3.3
tt      0.90   1.92   1.83   1.88   5.0 1.705 1.742   2.2  4.10   5.61  17.3   3.5
tt      0.95   1.75   1.66   1.70   5.1 1.919 1.960   2.1  4.56   5.09  18.7   3.6
tt      1.00   1.61   1.53   1.57   5.1 2.116 2.159   2.0  4.98   4.70  19.9   3.7
ss      0.50  16.43  17.59  17.01   6.9 0.133 0.134   1.0  0.53  50.88   5.7   1.5
ss      0.55  12.14  12.86  12.50   5.7 0.187 0.189   1.3  0.70  37.39   6.7   1.7
ss      0.60   9.33   9.80   9.57   4.9 0.252 0.255   1.3  0.89  28.60   7.8   1.9
ss      0.65   7.41   7.73   7.57   4.3 0.330 0.333   1.1  1.10  22.63   9.1   2.1
ss      0.70   6.04   6.29   6.17   3.9 0.419 0.422   0.7  1.33  18.43  10.3   2.2
ss      0.75   5.05   5.25   5.15   3.7 0.519 0.520   0.3  1.58  15.40  11.6   2.4
ss      0.80   4.33   4.49   4.41   3.7 0.626 0.625   0.2  1.84  13.17  12.9   2.6
ss      0.85   3.79   3.93   3.86   3.7 0.736 0.730   0.7  2.10  11.55  14.1   2.7
ss      0.90   3.40   3.53   3.47   3.7 0.841 0.830   1.2  2.34  10.37  15.2   2.8
ss      0.95   3.12   3.23   3.17   3.7 0.939 0.924   1.7  2.57   9.49  16.2   2.9
ss      1.00   2.89   3.01   2.95   3.8 1.030 1.010   2.1  2.77   8.82  17.1   3.0
====== ===== ====== ====== ====== ===== ===== ===== ===== ===== ====== ===== =====

==================== ====== ====== ========
figure               tt     ss     limit
==================== ====== ====== ========
fall_ratio_min        1.082  1.076 >= 1.01
tuning_range          5.935  5.767 >= 5
mismatch_pct          5.149  6.860 <= 10
current_mismatch_pct  2.486  2.055 <= 10
supply_ua             4.977  2.773 <= 6.7
step_fast_ns          4.809        <= 0.4
step_slow_ns         27.437        >= 2
bias_ripple_mv       19.860 17.093 none
==================== ====== ====== ========

Every row except the fast step is met with at least 15 % margin. The bias
ripple comes from the throttles. While a switch is open, the node between
switch and throttle follows n1, so the throttle channel forms and collapses
at each edge and draws its charge from the bias net. NBIAS moves by up to
20 mV with five stages on the mirror. PBIAS moves by less than 4 mV, since
the gate of MPD is large. For one stage on the mirror at tt and VCTRL 1.00 V,
the channel charge of MNT (half its gate capacitance per area from the kit's
model, times 0.21 um2 and the 0.468 V that n2 holds while the switch is
open, 0.34 fC) over the capacitance of NBIAS (48 fF) gives 7.1 mV, and the
simulated dip is 7.1 mV (tests/test_size_throttle.py). The five-stage figure
has no such check, because the mirror recovers between edges. After a VCTRL
step between 0.50 V and 1.00 V the throttle currents settle to 2 % within 0.13 us at tt and 0.20 us at ss.

Trade-off
~~~~~~~~~

The same bench, run at VCTRL 0.50, 0.75 and 1.00 V only, gives the trade
below. The wide point has MPT 0.95/0.30, MNT 0.66/0.70 and MPD 0.50/5.0. The
medium point has MPT 0.50/0.30, MNT 0.30/0.70 and MPD 1.50/5.0. Both use MNR
0.15/4.0. The narrow points keep the sizes above and change MPD, MPC and
MND. Each point has its N side matched to its P side, and all meet the
mirror current row. Ithr is the P throttle current at VCTRL 1.00 V at tt,
and mism is the worse corner.

===================  =====  =====  =====  =====  =====  =====  ======
Point                Ithr   Fast   Slow   Range  Range  Mism   Ripple
\                    uA     ns     ns     tt     ss     %      mV
===================  =====  =====  =====  =====  =====  =====  ======
gates at the rails          0.65
wide                 34     1.96   2.58   2.4    2.0    75     434
medium               11     2.20   5.90   3.5    3.0    29     166
narrow, MPD 2.00     2.8    4.32   20.5   5.3    5.1    16     43
these sizes          2.2    4.81   27.4   5.9    5.8    6.9    20
narrow, MPD 4.00     1.5    6.14   39.0   6.6    6.5    9.8    12
===================  =====  =====  =====  =====  =====  =====  ======

The trade-off points, the mismatch spread and the settling times in this
section come from exploration runs made while sizing, whose scripts are not
kept in the repository. char/size_throttle.py reproduces only the table of
simulated figures above.

Shorter throttles do not reach the fast step and the tuning range together.
The fast step needs 0.40 ns, and the stage with its throttle gates at the
rails already takes 0.65 ns. With the mirror the wide throttles are slower
still, because the bias nets move by up to 0.43 V at each edge and MNR has no
headroom left at VCTRL 1.00 V. The tuning range rises only as the throttle
current falls, and it reaches 5 with margin at about 2 uA, where the group
takes 4.8 ns.

Open points
~~~~~~~~~~~

The fast step is missed by a factor of 12 and cannot be met with this
structure and load. The group delay at VCTRL 0.50 V is 27 ns at tt and 51 ns
at ss. The specification sets no upper limit, but the control unit has to
accept this span.

The throttles run at 0.13 uA to 2.2 uA, mostly in weak inversion, and MPT is
the smallest device the strip allows. With the mismatch models of the kit,
40 replica throttles on one mirror spread by 13 % (P) and 16 % (N) at
VCTRL 0.50 V and by 5.5 % and 8 % at 1.00 V, one standard deviation at tt. A
single stage can therefore miss the 10 % rise and fall row under local
mismatch. The locked rows are nominal and do not cover this.

The mirror uses L of 5 um throughout and MPD, MPC and MND are wide, so it
holds about 31 um2 of gate area. MNT is at the 0.70 um limit.

lclayout
--------

tech/sg13g2_lclayout.py is the lclayout 0.0.18 technology for the slices. It takes the slice numbers from ambledeck/geometry.py and the rule values from the kit's rule file. layout/lclayout_cell.py runs lclayout on one cell, removes every well tap that lclayout inserts (an Activ island that no GatPoly crosses, its contacts and the Metal1 that serves only it), redraws the NWell and pSD bands and writes prBoundary. It fails when lclayout prints "Well-taps could not be routed" or logs any other error, because lclayout 0.0.18 exits 0 after both. With this technology lclayout draws no tap on the inverter of the tests, because the tap implants are not among its routing layers, so the stripping stands as a safety net. tests/test_lclayout.py therefore appends a variant (tests/cases/lclayout_taps_tech.py) to a copy of the technology, under which lclayout draws and routes taps. With it the test shows the stripping and the failure on that warning. It also shows the failure on a missing or garbled netlist.

No cell of the first release is laid out by lclayout yet. Its limits with this technology are as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - limit
     - effect
   * - gate pitch 0.96 um
     - gate lengths up to 0.70 um lay out clean in the kit's DRC; at 1.0 um an inverter breaks pSD.c and a two-transistor stack fails in lclayout
   * - one routing grid of 0.24 um
     - pins land on x = 0.96 k um, which is not on the vertical tracks (x = 0.24 + 0.48 k um)
   * - widths
     - at most 0.96 um (N) and 1.24 um (P) in one finger
   * - placement order
     - changes from run to run unless address randomisation is off, so the run script calls lclayout under setarch with PYTHONHASHSEED fixed
   * - klayout
     - lclayout 0.0.18 needs klayout 0.29.12; with 0.30 it fails on every cell
