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
     - 55.73
     - 55.69
     - 27.25
     - 30.55
     - 27.25
     - 19.98
     - 0
   * - ss
     - 49.05
     - 47.86
     - 22.34
     - 26.11
     - 22.34
     - 25.67
     - 0
   * - ff
     - 60.29
     - 60.26
     - 30.31
     - 32.83
     - 30.31
     - 15.66
     - 0
   * - tt, wires doubled
     - 51.22
     - 50.55
     - 24.98
     - 29.29
     - 24.98
     - 25.5
     - 0
   * - ss, wires doubled
     - 43.01
     - 40.65
     - 16.57
     - 18.92
     - 16.57
     - 33.37
     - 0
   * - ff, wires doubled
     - 57.08
     - 56.97
     - 28.73
     - 31.93
     - 28.73
     - 19.46
     - 0

Every margin is at least 15 ps.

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
     - 403.8
     - 236.1
     - 0
     - 128
   * - ss
     - 213.3
     - 425.6
     - 0
     - 128
   * - ff
     - 504.6
     - 136
     - 0
     - 128
   * - ss, wires doubled
     - 196.5
     - 440.8
     - 0
     - 128

Every margin is at least 15 ps.
