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
   * - tests
     - 4
   * - build cells and views
     - 5
   * - characterisation, 5 x 5 grid at two corners
     - 30
   * - macro and block
     - 8
   * - decks
     - 5
   * - signoff run, each fault narrowed to one item
     - 45
   * - total
     - 100

Recorded runs
-------------
