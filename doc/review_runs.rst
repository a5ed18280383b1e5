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
     - 46.73
     - 47.05
     - 26.45
     - 29.72
     - 26.45
     - 21.78
     - 0
   * - ss
     - 34.9
     - 35.48
     - 15.51
     - 20.57
     - 15.51
     - 28.79
     - 0
   * - ff
     - 54
     - 54.25
     - 29.64
     - 31.91
     - 29.64
     - 17.45
     - 0
   * - ss, wires doubled
     - 23.28
     - 23.52
     - -7.923
     - 3.877
     - -7.923
     - 35.44
     - 4

Listed misses: l1e_setup_ps = -7.92 ps at ss, wires doubled; l1o_setup_ps = 3.88 ps at ss, wires doubled; entry_setup_ps = -7.92 ps at ss, wires doubled.

Finding 2: mux2_tspc slots against the next capture edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run
     - a_settle_ps
     - b_settle_ps
     - a_margin_ps
     - b_margin_ps
   * - tt
     - 20.31
     - 25.32
     - 44.69
     - 39.68
   * - ss
     - 27.37
     - 34.24
     - 37.63
     - 30.76
   * - ff
     - 15.8
     - 19.55
     - 49.2
     - 45.45
   * - ss, wires doubled
     - 37.13
     - 45.04
     - 27.87
     - 19.96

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
     - 1102
     - 176
     - 0
     - 160
   * - ss
     - 940.2
     - 336
     - 0
     - 160
   * - ff
     - 1179
     - 99.36
     - 0
     - 160
   * - ss, wires doubled
     - 925.3
     - 348.3
     - 9
     - 160

Every margin is at least 15 ps.
