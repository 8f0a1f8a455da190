Crossing runs
=============

The column, intermod and droop benches were run once outside CI at the
crossings that the specification's ranges allow, with the two commands of
``make crossings`` on 2026-12-21, on the calibrated column with the matched
ramp and the extracted core. Slow and cold is the ss_cold corner of every CI
run. Fast and hot at low supply is ff_hot with vdd set to 1.71 V. Passives
against transistors are two corners of ``signoff/crossings/crossings.toml``:
ss transistors at 1.71 V and 0 C with low resistors and capacitors
(ss_cold_caplow), and ff transistors at 1.89 V and 70 C with high resistors
and capacitors (ff_hot_caphigh). The droop bench runs at 70 C at every corner. The intermod figures
come from a second run of that bench, made after its summing-line loads took
the extracted values, and the droop figures from a third run of the droop
bench on 2026-12-22, after it took the extracted read-node loads and Gear
integration.
The column bench also ran its 5 mismatch samples at each crossing. The offset
bench was not run at the crossings, because its row is a mismatch statistic
at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot at 1.71 V
     - ss_cold_caplow
     - ff_hot_caphigh
   * - span_codes
     - 22
     - 19
     - 28
   * - calibration code, then codes zero, full, negfull
     - -2, then 0, 11, -11
     - -1, then 0, 9, -10
     - -3, then 0, 14, -14
   * - codes Sobel, Laplacian, steered, overrange
     - -5, 4, 5, -12
     - -4, 3, 5, -11
     - -6, 5, 7, -15
   * - kernel_error_lsb
     - 0.33
     - 0.81
     - 0.48
   * - span_codes over 5 mismatch samples
     - 21 to 23
     - 19 to 20
     - 27 to 29
   * - kernel_error_lsb over 5 mismatch samples
     - 0.88 to 2.88
     - 0.50 to 1.81
     - 1.02 to 2.95
   * - spur_dbc
     - -41.3
     - -39.2
     - -41.3
   * - droop_mv at 70 C
     - 0.042
     - 0.013
     - 0.020
   * - analog_power_uw
     - 1.06
     - 0.87
     - 1.28

Every conversion latched with the right sign and without overflow, and the
calibrated zero read 0 (once -1) in every run and sample. Every row that is
judged at these corners was met on matched devices. The rows held to tt alone
(function_typical, kernels_typical) are printed at these corners too and are
not judged there.

One finding stands open. The kernel error with mismatch, a row judged at
ss_cold only, reaches 2.88 LSB at ff_hot at 1.71 V and 2.95 LSB at
ff_hot_caphigh in the same sample (the steered kernel, 3 codes high), against
2.5 LSB. The design notes give the estimated cause (the offset of the 2/2
weight pairs), and it is listed in signoff/pending. Note also that with the
ramp current now nearly level over the corners, the span follows the MIM
corner alone, so ss_cold_caplow comes to 19 codes, one above the 18 of
function_corners. That row is met there, with little room.

Power-up and reset hold time
----------------------------

``make powerup`` ramps vdd and the 100 nA reference from zero to their ss_cold
values in 10 us (``uic``, 1.71 V, 0 C, ss, high R and C, core extracted), with
every operand at its common mode. rst_n is first released 10, 40 or 70 us
after vdd and iref are valid (three runs), and then pulsed low every 101 us,
so each calibration frame starts as if reset had been held that long. The run
was made on 2026-12-21 on the tree that carries the matched ramp.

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
