Crossing runs
=============

The column, intermod and droop benches were run once outside CI at the
crossings that the specification's ranges allow, with the two commands of
``make crossings`` on 2026-12-21, on the schematic. Slow and cold is the ss_cold corner of every CI run. Fast and hot
at low supply is ff_hot with vdd set to 1.71 V. Passives against transistors
are two corners of ``signoff/crossings/crossings.toml``: ss transistors at
1.71 V and 0 C with low resistors and capacitors (ss_cold_caplow), and ff
transistors at 1.89 V and 70 C with high resistors and capacitors
(ff_hot_caphigh). The droop bench runs at 70 C at every corner. The offset
bench was not run at the crossings, because its row is a mismatch statistic
at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot at 1.71 V
     - ss_cold_caplow
     - ff_hot_caphigh
   * - span_codes
     - 20
     - 22
     - 25
   * - codes zero, full, negfull
     - 0, 10, -10
     - 0, 11, -11
     - -1, 12, -13
   * - codes Sobel, Laplacian, steered
     - -5, 3, 4
     - -5, 4, 5
     - -6, 4, 5
   * - kernel_error_lsb
     - 0.75
     - 0.33
     - 0.53
   * - spur_dbc
     - -41.4
     - -39.2
     - -41.4
   * - droop_mv at 70 C
     - 0.086
     - 0.028
     - 0.081
   * - analog_power_uw
     - 1.05
     - 0.83
     - 1.30

No block stopped working and no row of the specification was missed at these
crossings. Every conversion latched with the right sign and without overflow.
The rows held to tt alone (function_typical, kernels_typical) are printed by
the tool at these corners too, and are not judged there.
