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
     - 52.65
     - 52.52
     - 26.93
     - 29.19
     - 26.93
     - 22.72
     - 0
   * - ss
     - 44.78
     - 43.3
     - 20.9
     - 22.35
     - 20.9
     - 29.78
     - 0
   * - ff
     - 57.27
     - 57.21
     - 30.04
     - 31.69
     - 30.04
     - 18.41
     - 0
   * - tt, wires doubled
     - 48.9
     - 48.2
     - 23.95
     - 27.37
     - 23.95
     - 27.48
     - 0
   * - ss, wires doubled
     - 38.61
     - 35.73
     - 13.15
     - 13.45
     - 13.15
     - 37.19
     - 0
   * - ff, wires doubled
     - 54.58
     - 54.52
     - 27.93
     - 30.35
     - 27.93
     - 21.66
     - 0

Listed misses: l1e_setup_ps = 13.2 ps at ss, wires doubled; l1o_setup_ps = 13.5 ps at ss, wires doubled; entry_setup_ps = 13.2 ps at ss, wires doubled.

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
     - 403.4
     - 236.6
     - 0
     - 128
   * - ss
     - 213.3
     - 425.4
     - 0
     - 128
   * - ff
     - 504.9
     - 135.8
     - 0
     - 128
   * - ss, wires doubled
     - 196.4
     - 440.9
     - 0
     - 128

Every margin is at least 15 ps.
