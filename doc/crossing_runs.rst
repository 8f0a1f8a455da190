Crossing runs
=============

The column, intermod and droop benches were run once outside CI at the
crossings that the specification's ranges allow, with the two commands of
``make crossings`` on 2026-12-22, on the core as now drawn (4/4 weight pairs,
three storage units a weight set) and extracted. Slow and cold is the
ss_cold corner of every CI run. Fast and hot at low supply is ff_hot with vdd
set to 1.71 V. Passives against transistors are two corners of
``signoff/crossings/crossings.toml``: ss transistors at 1.71 V and 0 C with
low resistors and capacitors (ss_cold_caplow), and ff transistors at 1.89 V
and 70 C with high resistors and capacitors (ff_hot_caphigh). The droop bench
runs at 70 C at every corner. The column bench also ran its 5 mismatch
samples at each crossing. The offset bench was not run at the crossings,
because its row is a mismatch statistic at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot at 1.71 V
     - ss_cold_caplow
     - ff_hot_caphigh
   * - span_codes
     - 23
     - 20
     - 28
   * - calibration code, then codes zero, full, negfull
     - -2, then 0, 11, -12
     - -1, then 0, 10, -10
     - -3, then 0, 14, -14
   * - codes Sobel, Laplacian, steered, overrange
     - -5, 4, 5, -13
     - -4, 3, 5, -11
     - -6, 6, 7, -15
   * - kernel_error_lsb
     - 0.33
     - 0.50
     - 1.10
   * - span_codes over 5 mismatch samples
     - 22 to 23
     - 19 to 20
     - 27 to 29
   * - kernel_error_lsb over 5 mismatch samples
     - 0.33 to 1.88
     - 0.50 to 1.34
     - 0.48 to 1.48
   * - spur_dbc
     - -41.1
     - -38.9
     - -41.2
   * - droop_mv at 70 C
     - 0.060
     - 0.006
     - 0.029
   * - analog_power_uw
     - 1.06
     - 0.87
     - 1.29

Every conversion latched with the right sign and without overflow, and the
calibrated zero read 0 in every run and sample. Every row that is judged at
these corners was met on matched devices and with mismatch. The rows held to
tt alone (function_typical, kernels_typical) are printed at these corners too
and are not judged there. With the ramp current nearly level over the
corners, the span follows the MIM corner alone, so ss_cold_caplow comes to 19
to 20 codes, one or two above the 18 of function_corners. That row is met
there, with little room.

Power-up and reset hold time
----------------------------

``make powerup`` ramps vdd and the 100 nA reference from zero to their ss_cold
values in 10 us (``uic``, 1.71 V, 0 C, ss, high R and C, core extracted), with
every operand at its common mode. rst_n is first released 10, 40 or 70 us
after vdd and iref are valid (three runs), and then pulsed low every 101 us,
so each calibration frame starts as if reset had been held that long. The run
was made on 2026-12-21 on the tree that carries the matched ramp, and made
again on 2026-12-22 on the core with 4/4 weight pairs, which gave the same
trims.

.. list-table::
   :header-rows: 1

   * - rst_n held after power-up (us)
     - trim
   * - 10, 40, 70
     - 12, -12, -12
   * - 111, 141
     - -12, -12
   * - 171
     - -2
   * - 212 and every later one up to 777
     - -1

The settled trim is -1. A calibration lands within one code of it once rst_n
has been held for 171 us, and exactly on it from 212 us. Hold rst_n low for
at least 250 us after vdd and iref are valid. The time is set by the ramp's
mirrors, whose 80 um2 units carry about 1 pF of gate at a few nA.

Kernel error with mismatch at the crossings
-------------------------------------------

With the 2/2 weight pairs of the first drawn core, the kernel error with
mismatch, a row judged at ss_cold only, reached 2.88 LSB at ff_hot at 1.71 V
and 2.95 LSB at ff_hot_caphigh in one sample (the steered kernel, 3 codes
high), against 2.5 LSB (``make crossings`` on 2026-12-21, extracted core). On
2026-12-22 a change was first run on the schematic core (``--schematic``),
with the 5 fixed-seed samples of the column bench at ff_hot at 1.71 V and at
ff_hot_caphigh, and with the rows that must still hold at tt and ss_cold.
Changing the netlist changes which random draw each device gets, so the
spreads are compared, not the samples one by one. Each cell gives span_codes
and kernel_error_lsb, and nan means that a full-scale conversion overflowed,
so the sample gives no figure.

The change draws the weight pair 4/4 instead of 2/2, and gives each weight
memory three storage units a set instead of one (cell amem_weight), so that
the larger gate keeps the memory's read gain (0.982 against 0.984). 100
mismatch samples of a single pair at ff and 70 C put the 2/2 lvt pair's
offset at 7.9 mV sigma and the 4/4 pair's at 3.3 mV, and a 1 mV weight offset moves a
product at full-scale activation by about 0.05 codes, which the calibration
cannot see.

.. list-table::
   :header-rows: 1

   * - Run, schematic core
     - nominal
     - samples 1 to 5
   * - 2/2 weight pair, ff_hot at 1.71 V
     - 24 / 0.41
     - 24 / 1.53, 23 / 2.34, 24 / 0.41, 23 / 1.95, 23 / 0.88
   * - 4/4 weight pair, ff_hot at 1.71 V
     - 24 / 0.41
     - 25 / 1.33, 23 / 0.80, 23 / 1.10, 23 / 0.33, 24 / 0.53
   * - 2/2 weight pair, ff_hot_caphigh
     - 29 / 0.75
     - 30 / 1.02, 29 / 1.95, nan, nan, 29 / 1.48
   * - 4/4 weight pair, ff_hot_caphigh
     - 29 / 1.02
     - nan / 1.05, 29 / 2.02, 28 / 0.75, 29 / 0.48, nan
   * - 2/2 weight pair, ss_cold
     - 26 / 0.55
     - 26 / 0.48, 24 / 1.75, 25 / 0.95, 25 / 0.95, 25 / 1.41
   * - 4/4 weight pair, ss_cold
     - 26 / 0.55
     - 26 / 0.90, 25 / 0.95, 24 / 0.95, 25 / 0.90, 26 / 0.48
   * - 2/2 weight pair, ss_cold_caplow
     - 20 / 0.50
     - 21 / 0.50, 20 / 1.81, 21 / 0.68, 20 / 1.10, 21 / 0.75
   * - 4/4 weight pair, ss_cold_caplow
     - 20 / 0.50
     - 21 / 0.75, 20 / 1.34, 19 / 0.50, 21 / 0.75, 21 / 0.33

On the schematic the worst kernel error at ff_hot at 1.71 V falls from 2.34 to
1.33 LSB, and at ss_cold from 1.75 to 0.95 LSB. At ff_hot_caphigh the
schematic core's span of 29 codes lets a mismatch sample overflow at full
scale with and without the change, so that crossing gives no full set of
figures on the schematic. The extracted core, whose span there is 28, settles
it. Every row judged at tt and ss_cold still held (function_typical 24,
function_corners 23 to 26, kernels_typical 0.41, function_mismatch 24 to 26,
kernels_mismatch 0.48 to 0.95, intermod -39.9 to -41.2 dBc). The offset
sigma on the schematic rose from 1.42 to 1.72 LSB, still under 3 LSB but over
the stretch row's 1.5, and the rise is in the unchanged ramp and comparator,
whose draws moved with the netlist.

The change was then drawn (the core grew from 166.8 by 79.3 um to 182.8 by
151.7 um) and run on the extracted core, in CI and at the crossings. The
table at the top of this page holds the crossings: the worst kernel error
with mismatch is now 1.88 LSB at ff_hot at 1.71 V and 1.48 LSB at
ff_hot_caphigh, and no sample overflows. In CI (``signoff run
signoff/akasha_column.toml``) kernels_mismatch reads 0.41 to 1.41 LSB at
ss_cold, against 0.80 to 2.41 before, and the extracted offset sigma is
1.22 LSB, against 1.29 before, so the stretch row is met there. The finding
is closed.
