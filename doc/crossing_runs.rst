Crossing runs
=============

The column, intermod and droop benches were run once outside CI at the
crossings that the specification's ranges allow, with the two commands of
``make crossings`` on 2026-12-22, on the drawn converter: every block (core,
bias, ramp, comparator and drivers) simulated from its extracted layout.
Slow and cold is the ss_cold corner of every CI run. Fast and hot at low
supply is ff_hot with vdd set to 1.71 V. Passives against transistors are two
corners of ``signoff/crossings/crossings.toml``: ss transistors at 1.71 V and
0 C with low resistors and capacitors (ss_cold_caplow), and ff transistors
at 1.89 V and 70 C with high resistors and capacitors (ff_hot_caphigh). The
droop bench runs at 70 C at every corner. The column bench also ran its 5
mismatch samples at each crossing. The offset bench was not run at the
crossings, because its row is a mismatch statistic at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot at 1.71 V
     - ss_cold_caplow
     - ff_hot_caphigh
   * - span_codes
     - 25
     - 22
     - 31
   * - calibration code, then codes zero, full, negfull
     - 0, then 0, 12, -13
     - 2, then 0, 11, -11
     - -1, then 0, 15, -16
   * - codes Sobel, Laplacian, steered, overrange
     - -6, 4, 6, -14
     - -5, 4, 5, -11
     - -7, 5, 7, -16 with overflow
   * - kernel_error_lsb
     - 0.90
     - 0.33
     - 0.63
   * - span_codes over 5 mismatch samples
     - 24 to 25
     - 21
     - 30 to 31
   * - kernel_error_lsb over 5 mismatch samples
     - 0.41 to 1.53
     - 0.33 to 0.88
     - 0.38 to 1.02
   * - spur_dbc
     - -41.2
     - -38.9
     - -41.2
   * - droop_mv at 70 C
     - 0.057
     - 0.006
     - 0.028
   * - analog_power_uw
     - 1.38
     - 1.08
     - 1.75

Every conversion latched with the right sign, and the calibrated zero read 0
in every run and sample. The span follows the MIM corner. At
ff_hot_caphigh it is 31 codes on nominal devices and 30 to 31 with
mismatch, one over the 30 of function_corners, and the overrange conversion
(-4.4) overflows at -16, on nominal devices and in some samples. Neither
row is judged at this crossing, which lies outside the specification's
corners, but the span leaves no room there. The drawn ramp's LSB is 4 to 5%
below its schematic's, partly because Magic counts metal4 over metal3 across
the MIM capacitor on top of the capacitor itself, so the drawn span is
larger than the schematic's 29. At ss_cold_caplow the span is 21 to 22
codes, three or four above the 18 of function_corners. The rows held to tt
alone (function_typical, kernels_typical) are printed at these corners too
and are not judged there.

Power-up with a power-on reset
------------------------------

``make powerup`` ramps vdd and the 100 nA reference from zero to their ss_cold
values in 10 us (``uic``, 1.71 V, 0 C, ss, high R and C, core extracted), with
every operand at its common mode, and releases rst_n as vdd reaches its
level, as a power-on reset would. The control runs its three waiting frames
and calibrates from 311.5 us. rst_n is then pulsed low at 450 us, and the
column calibrates again from 754.5 us, on mirrors that have long settled.
The run was made on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Calibration
     - trim
     - comparator rise after the frame start
   * - after the power-on reset
     - -1
     - 64.58 us
   * - after a second reset, settled
     - -1
     - 64.58 us

The two calibrations agree to 0.0001 of a period, so the column needs no
reset hold time after power-up. The three waiting frames (300 us) cover the
ramp's mirrors, whose 80 um2 units carry about 1 pF of gate at a few nA. In
the earlier control, which calibrated in the first frame after a release, a
calibration landed within one code of the settled trim only after rst_n had
been held for 171 us (``make powerup``, 2026-12-22, on the column's earlier
comparator).

Kernel error with mismatch at the crossings
-------------------------------------------

This section records a finding on the column's earlier converter, whose
single-pair comparator compared the ramp with outp and whose ramp reset to
outn.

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
151.7 um) and run on the extracted core, in CI and at the crossings. On
that converter the worst kernel error with mismatch at the crossings was
1.88 LSB at ff_hot at 1.71 V and 1.48 LSB at ff_hot_caphigh, and no sample
overflowed. In CI (``signoff run signoff/akasha_column.toml``)
kernels_mismatch read 0.41 to 1.41 LSB at ss_cold, against 0.80 to 2.41
before, and the extracted offset sigma was 1.22 LSB, against 1.29 before.
The finding is closed, and on the drawn converter the crossings give at
most 1.53 LSB (the table at the top of this page).
