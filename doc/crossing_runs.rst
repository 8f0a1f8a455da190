Crossing runs
=============

The whole column was run once outside CI at every crossing of the
specification's ranges: tt, ss and ff transistors, 1.71 and 1.89 V, 0 and
70 C, each with high and with low resistors and capacitors. The run is the
last command of ``make crossings`` (``signoff sim
signoff/crossings/column_grid.toml column``, 2026-12-23), with every block
(core, bias, ramp, comparator and drivers) simulated from its extracted
layout. No conversion overflowed, the -4.4 conversion included, and the
calibrated zero read 0 in every run. The span is 20 to 27 codes. It follows
the MIM corner (20 to 22 codes with low R and C, 25 to 27 with high) and
moves by at most one code between 0 and 70 C. Two of these crossings, ss and
ff at 1.71 V and 70 C with high R and C, are the corners of
``signoff/column_hot.toml``, which CI runs.

.. list-table::
   :header-rows: 1

   * - Transistors
     - vdd
     - Temperature
     - R and C
     - Trim
     - Codes full, negfull, overrange
     - span_codes
     - kernel_error_lsb
   * - tt
     - 1.71 V
     - 0 C
     - high
     - 1
     - 13, -14, -15
     - 27
     - 0.47
   * - tt
     - 1.71 V
     - 0 C
     - low
     - 1
     - 11, -11, -12
     - 22
     - 0.33
   * - tt
     - 1.71 V
     - 70 C
     - high
     - 0
     - 14, -13, -14
     - 27
     - 0.95
   * - tt
     - 1.71 V
     - 70 C
     - low
     - 1
     - 10, -11, -12
     - 21
     - 0.75
   * - tt
     - 1.89 V
     - 0 C
     - high
     - 0
     - 13, -13, -14
     - 26
     - 0.47
   * - tt
     - 1.89 V
     - 0 C
     - low
     - 0
     - 11, -10, -11
     - 21
     - 0.68
   * - tt
     - 1.89 V
     - 70 C
     - high
     - 0
     - 13, -13, -15
     - 26
     - 0.55
   * - tt
     - 1.89 V
     - 70 C
     - low
     - 0
     - 10, -11, -11
     - 21
     - 0.75
   * - ss
     - 1.71 V
     - 0 C
     - high
     - 2
     - 13, -14, -15
     - 27
     - 0.47
   * - ss
     - 1.71 V
     - 0 C
     - low
     - 2
     - 11, -11, -12
     - 22
     - 0.33
   * - ss
     - 1.71 V
     - 70 C
     - high
     - 1
     - 14, -13, -15
     - 27
     - 0.48
   * - ss
     - 1.71 V
     - 70 C
     - low
     - 2
     - 10, -11, -12
     - 21
     - 0.75
   * - ss
     - 1.89 V
     - 0 C
     - high
     - 1
     - 13, -13, -14
     - 26
     - 0.95
   * - ss
     - 1.89 V
     - 0 C
     - low
     - 1
     - 11, -11, -11
     - 22
     - 0.68
   * - ss
     - 1.89 V
     - 70 C
     - high
     - 1
     - 13, -14, -15
     - 27
     - 0.55
   * - ss
     - 1.89 V
     - 70 C
     - low
     - 1
     - 11, -11, -12
     - 22
     - 0.33
   * - ff
     - 1.71 V
     - 0 C
     - high
     - 0
     - 13, -13, -15
     - 26
     - 0.55
   * - ff
     - 1.71 V
     - 0 C
     - low
     - 0
     - 11, -11, -11
     - 22
     - 0.33
   * - ff
     - 1.71 V
     - 70 C
     - high
     - -1
     - 13, -12, -14
     - 25
     - 0.95
   * - ff
     - 1.71 V
     - 70 C
     - low
     - 0
     - 10, -11, -11
     - 21
     - 0.75
   * - ff
     - 1.89 V
     - 0 C
     - high
     - -1
     - 13, -13, -14
     - 26
     - 0.47
   * - ff
     - 1.89 V
     - 0 C
     - low
     - -1
     - 11, -10, -11
     - 21
     - 0.68
   * - ff
     - 1.89 V
     - 70 C
     - high
     - -1
     - 12, -13, -14
     - 25
     - 0.90
   * - ff
     - 1.89 V
     - 70 C
     - low
     - -1
     - 10, -10, -11
     - 20
     - 0.50

Benches with mismatch at three crossings
----------------------------------------

The column, intermod and droop benches were also run at three crossings with
the first two commands of ``make crossings`` on 2026-12-23, every block
extracted: ff_hot with vdd set to 1.71 V, and two corners of
``signoff/crossings/crossings.toml``, ss transistors at 1.71 V and 0 C with
low resistors and capacitors (ss_cold_caplow), and ff transistors at 1.89 V
and 70 C with high resistors and capacitors (ff_hot_caphigh). The droop
bench runs at 70 C at every corner. The column bench also ran its 5
mismatch samples at each crossing. The offset bench was not run at the
crossings, because its row is a mismatch statistic at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot at 1.71 V
     - ss_cold_caplow
     - ff_hot_caphigh
   * - span_codes
     - 21
     - 22
     - 25
   * - calibration code, then codes zero, full, negfull
     - 0, then 0, 10, -11
     - 2, then 0, 11, -11
     - -1, then 0, 12, -13
   * - codes Sobel, Laplacian, steered, overrange
     - -5, 3, 5, -11
     - -5, 4, 5, -12
     - -6, 4, 6, -14
   * - kernel_error_lsb
     - 0.75
     - 0.33
     - 0.90
   * - span_codes over 5 mismatch samples
     - 20 to 22
     - 21 to 23
     - 24 to 26
   * - kernel_error_lsb over 5 mismatch samples
     - 0.33 to 1.34
     - 0.59 to 1.10
     - 0.53 to 1.95
   * - spur_dbc
     - -41.2
     - -38.9
     - -41.2
   * - droop_mv at 70 C
     - 0.057
     - 0.006
     - 0.028
   * - analog_power_uw
     - 1.37
     - 1.08
     - 1.73

Every conversion latched with the right sign, no conversion overflowed, and
the calibrated zero read 0 in every run and sample. The rows held to tt
alone (function_typical, kernels_typical) are printed at these corners too
and are not judged there.

Row of four hot with high passives
----------------------------------

The row bench was run at tt, ss and ff transistors, 1.71 V and 70 C with
high resistors and capacitors, with the last command of ``make crossings``
(``signoff sim signoff/crossings/row_hot.toml row``, 2026-12-23, every block
extracted), and with 3 mismatch samples at each. Every column's span is
26 to 28 codes on nominal devices and 24 to 29 in the samples, no conversion
overflowed, the largest calibrated zero code is 1, the worst kernel error is
0.55 LSB on nominal devices and 2.38 LSB in one sample at tt, and the
crosstalk is 0.094 to 0.189 LSB. Every row of ``signoff/row.toml`` that the
bench feeds was met at these corners.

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
The finding is closed, and on the present converter the three crossings
with mismatch give at most 1.95 LSB (section "Benches with mismatch at three
crossings").
