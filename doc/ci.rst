Continuous integration
======================

CI runs ``bash .ci/run`` on a clean clone. The script installs what the build uses, runs ``make test`` and then ``make``, prints signoff/pending and fails when ``signoff run`` ends in SIGNOFF FAIL or SIGNOFF ERROR. It must end within 60 minutes on the machine it runs on, which has 8 cores now and may have 2 later.

Budget
------

The budget is kept in core-minutes, so that it holds on two cores. Its total is at most 100 core-minutes, which leaves two cores 10 minutes of margin for the steps that run on one core. A recorded run held to two cores (``taskset -c 0,1``) must end within 60 minutes, and is made again whenever a step grows.

.. list-table::
   :header-rows: 1

   * - step
     - budget, core-minutes
   * - install
     - 3
   * - tests, the kit's DRC on the 16 taps cases included
     - 15
   * - build cells and views
     - 5
   * - characterisation, 5 x 5 grid at two corners
     - 30
   * - macro and block
     - 8
   * - decks
     - 5
   * - signoff run, each fault narrowed to one item
     - 34
   * - total
     - 100

Recorded runs
-------------

Each run below was made on a clean clone with an empty HOME on the 8-core machine of the issue that last grew a step. The two-core run was held to cores 0 and 1 with ``taskset``. The macro is not built yet, so its step does not appear.

.. list-table::
   :header-rows: 1

   * - step
     - 8 cores, s
     - 2 cores, s
   * - install (Python environment with lclayout 0.0.18, klayout 0.29.12 and pytest)
     - 54
     - 61
   * - tests (388 and 391 tests, with ngspice runs and the kit's run_drc.py on the taps cases)
     - 181
     - 315
   * - build cells, characterise them at tt and ss, write the views, place and route the block, run the decks, and ``signoff run`` whole
     - 261
     - 604
   * - whole script
     - 496
     - 980

The 8-core run is that of commit 16cf5cd, and the two-core run that of commit bc925f5, which adds three placement cases to it. Both run the decks on the routed block and all three decks on sg13g2_stdcell. In the two-core run the longest check of ``signoff run`` was spec (226 s), which simulates the benches at both corners and the 30 mismatch samples, and the faults check took 4 s. The taps agreement test, which runs the kit's DRC on 16 small cases, takes most of the test step. ``make char`` alone, held to six cores at commit 28936c8, took 100 s and 9.1 core-minutes of CPU time (user and system) for both corners. The block's flow, from synthesis to the merged GDS, took about 60 s in the two-core run of commit a5d8495. The two-core run used at most 33 core-minutes in all, against the total of 100. The runs recorded before took 667 s on 8 cores (6475d3f) and 1237 s on two (91bb52d); why these are faster was not examined.
