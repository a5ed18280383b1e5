.. Written by scripts/review_table.py from the outputs in build/review (make review).

Finding 1: E and O into ffe_delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run
     - e_setup_ps
     - o_setup_ps
     - l1e_setup_ps
     - l1o_setup_ps
     - entry_setup_ps
     - entry_hold_ps
     - order_errors
   * - tt
     - 53.52
     - 53.4
     - 26.93
     - 29.19
     - 26.93
     - 22.02
     - 0
   * - ss
     - 45.97
     - 44.62
     - 21.21
     - 23.05
     - 21.21
     - 28.73
     - 0
   * - ff
     - 57.9
     - 57.84
     - 30.04
     - 31.68
     - 30.04
     - 17.94
     - 0
   * - tt, wires doubled
     - 50.59
     - 50.16
     - 23.98
     - 27.44
     - 23.98
     - 26.1
     - 0
   * - ss, wires doubled
     - 41.01
     - 38.48
     - 14.72
     - 15.87
     - 14.72
     - 35.12
     - 0
   * - ff, wires doubled
     - 55.8
     - 55.74
     - 27.94
     - 30.35
     - 27.94
     - 20.75
     - 0

Listed misses: l1e_setup_ps = 14.7 ps at ss, wires doubled; entry_setup_ps = 14.7 ps at ss, wires doubled.

Finding 2: mux2_tspc slots against the next capture edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run
     - a_settle_ps
     - b_settle_ps
     - a_margin_ps
     - b_margin_ps
     - order_errors
   * - tt
     - 23.63
     - 19.12
     - 41.37
     - 45.88
     - 0
   * - ss
     - 32.57
     - 25.95
     - 32.43
     - 39.05
     - 0
   * - ff
     - 18.2
     - 14.68
     - 46.8
     - 50.32
     - 0
   * - tt, wires doubled
     - 27.52
     - 22.67
     - 37.48
     - 42.33
     - 0
   * - ss, wires doubled
     - 38.55
     - 31.02
     - 26.45
     - 33.98
     - 0
   * - ff, wires doubled
     - 20.62
     - 17.26
     - 44.38
     - 47.74
     - 0

Every margin is at least 15 ps.

Finding 3: rank 0 margins in the lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run
     - rank0_setup_ps
     - rank0_hold_ps
     - errors
     - bits
   * - tt
     - 472.6
     - 166.6
     - 0
     - 128
   * - ss
     - 320.9
     - 317
     - 0
     - 128
   * - ff
     - 544.2
     - 95.8
     - 0
     - 128
   * - ss, wires doubled
     - 311.4
     - 323.1
     - 0
     - 128

Every margin is at least 15 ps.
