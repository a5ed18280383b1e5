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
     - 46.28
     - 46.56
     - 28.7
     - 31.81
     - 28.7
     - 22.42
     - 0
   * - ss
     - 35.55
     - 35.98
     - 16.69
     - 21.5
     - 16.69
     - 28.47
     - 0
   * - ff
     - 52.93
     - 53.16
     - 31.52
     - 33.71
     - 31.52
     - 18.7
     - 0
   * - ss, wires doubled
     - 22.76
     - 23.09
     - -16.3
     - 4.111
     - -16.3
     - 36.22
     - 2

Listed misses: l1e_setup_ps = -16.3 ps at ss, wires doubled; l1o_setup_ps = 4.11 ps at ss, wires doubled; entry_setup_ps = -16.3 ps at ss, wires doubled.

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
     - 463.3
     - 166.3
     - 0
     - 128
   * - ss
     - 306.7
     - 316.8
     - 0
     - 128
   * - ff
     - 535.4
     - 95.59
     - 0
     - 128
   * - ss, wires doubled
     - 297.1
     - 323
     - 2
     - 128

Every margin is at least 15 ps.
