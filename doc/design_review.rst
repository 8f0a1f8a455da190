Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand (R1 to R11). A second reading of the plan and
the specification found two more cases (S1 and S2), which were checked here by
simulation. The first cut was then run with mismatch, and the amended plan
(zero calibration and matching) was read once more, which gave R12 to R16.
The plan for a row of columns on one ramp was read against the circuit and
the logic, which gave R17 to R24. Drawing the converter, the bias and the
drivers and assembling the column and the row as macros gave L1 to L7. The
drawn converter and the row were then read as netlists, layout pictures and
waveforms, and the amended plan for half-period timing, a row counter and a
quiet supply was read once more, which gave R25 to R37. A run of the whole
column hot at 1.71 V with high passives gave L8. Rows that name a later step
are not built yet.
Each row gives the failing case, its severity, the fix as built
(or the reason for none) and the test or run that covers it. "Column bench"
means ``signoff run signoff/akasha_column.toml``, which runs
``benches/column.sp`` at tt, ss_cold and ff_hot, on the schematic until a
block was drawn and on its extracted layout after.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - A ramp step of one full scale puts the start on the negative
       full-scale input, and a step from a supply-scaled capacitor pushes
       positive full scale past count 31 at ss_cold.
     - serious
     - The ramp falls for a fixed number of clock periods (now 26, see
       R14), sunk by twice the unit that sets its rising current, so the
       step is a fixed number of LSB at every corner. The window opens 13
       periods after the ramp turns, which takes up the extra fall and the
       comparator's delay, and the calibration frame (R13) puts zero at
       code 0.
     - Column bench at every corner: both full-scale codes without overflow
       (function_corners).
   * - R2
     - During settle the comparator is already high for every negative sum,
       so a level detector latches count 0 for the Sobel and negative
       full-scale conversions.
     - serious
     - Only a synchronised low-to-high transition inside the window is
       latched. Without one, the level of cmp at the end of the window
       decides between -16 and +15, both with overflow. The level at the
       window's start is not used, because the comparator falls about 3 us
       after the ramp passes below the summing load (see the design notes).
     - Column bench: Sobel and negative full scale read negative codes
       without overflow at every corner. Logic testbench (logic_bench) cases
       high_before_window and late_trip.
   * - R3
     - The LSB follows the MIM corner while the full scale falls with
       temperature, so the span moves by a ratio of about 1.6 over the
       corners.
     - serious
     - Rows as planned: 22 to 28 codes at tt, 18 to 30 at every corner. The
       ramp capacitor is sized for a tt span of 23 codes.
     - function_typical and function_corners.
   * - R4
     - Linearising the pairs to 0.15 LSB cuts the full scale so far that the
       offset reaches 4 LSB.
     - serious
     - Activation pairs 4/4 and loads 10/8 in long channels, with the mild
       attenuation of the read node's charge sharing. Offset and linearity
       are judged in the same run.
     - offset_sigma (30 samples) and kernels_typical.
   * - R5
     - Correcting a negative sum from the zero and positive full-scale
       conversions weights the quantisation of the zero conversion by 1.425.
     - moderate
     - Not taken over: the specification's two-point correction (zero and
       positive full scale, both signs) is used, as S2 asks. The negative
       full-scale asymmetry is printed on its own as nfs_asymmetry_codes.
     - Column bench prints each kernel's error and the asymmetry.
   * - R6
     - pfet_01v8 pairs at 25 nA need 0.91 to 0.97 V of gate drive, which
       leaves the cascoded tail and a PMOS comparator pair without headroom
       at 1.71 V.
     - serious
     - All pairs and the comparator input in pfet_01v8_lvt. vcm_w from a
       pfet_01v8 diode hung from vdd, and vcm_a from an lvt diode in its own
       well below it (0.15 V at ss_cold, 0.42 V at tt).
     - Column bench at ss_cold, and the crossing runs outside CI (fast and
       hot at 1.71 V, passives against transistors) in doc/crossing_runs.rst.
   * - R7
     - pre opens and the read gates close on the same edge, so driver skew
       pulls part of an operand to common mode.
     - moderate
     - Break before make on both sides: pre opens at phase 1 before the read
       gates close at phase 2, and the read gates open at phase 99 before pre
       closes at phase 0.
     - Column bench, both memory sets written and read in turn.
   * - R8
     - With no trip, a 5-bit counter over 32 edges wraps to code -16.
     - moderate
     - The counter saturates at 31, code +15 with overflow.
     - Logic testbench cases no_trip and last_detect (logic_bench).
   * - R9
     - A synchronous reset cannot reach a counter whose clock is gated.
     - moderate
     - Every register is on the free-running clock with an asynchronous
       reset.
     - logic_reset: the Icarus reset test finds no unknown output bit
       during reset or in the three frames after it.
   * - R10
     - The droop budget was written as 10 fA where it is 10 pA, and ngspice's
       default gmin adds about 1 pA/V at every junction.
     - minor
     - The droop bench sets gmin to 1e-15, gives every diffusion its area,
       and lists droop_mv in as_printed.
     - droop at every corner at 70 C.
   * - R11
     - The CI time table left out the planted fault on the model bench.
     - minor
     - The column deck runs with a 50 ns maximum step. The model bench
       starts its transistor column beside its block decks, and the planted
       fault on the model bench reruns it at three corners. CI time is
       reported in each closing note.
     - .ci/run prints the CI time.
   * - S1
     - The window leaves no room for the column's own offset: with a 28-code
       span at ss_cold, a column with +3 LSB of offset clips at full scale,
       while every row still passes on matched devices.
     - serious
     - Superseded by the zero calibration of R12 and R13, which takes out
       the column's offset in the first frame after reset.
     - function_mismatch and kernels_mismatch (5 samples at ss_cold).
   * - S2
     - The plan's correction fits separate gains for the two signs, which
       hides a gain difference that the specification's two-point
       correction shows, and the quantisation budget becomes 1.43 LSB.
     - serious
     - kernel_error_lsb uses only c_0 and c_fs for both signs, and the
       asymmetry (c_fs - c_0) - (c_0 - c_nfs) is printed as its own figure.
       With one gain, the quantisation of the kernel budget is 1.43 LSB,
       which leaves 0.07 LSB for nonlinearity, memory and comparator errors
       in the worst case. The simulated errors stay below that because the
       quantisation of the three conversions rarely adds up.
     - Column bench (kernels_typical, kernels_corners).
   * - R12
     - With mismatch the zero code of the whole column spreads from -7 to +5
       at tt and from -8 to +6 at ss_cold, and about half of the samples
       clip a full-scale conversion, because the ramp's down step rests on
       a ratio of small mirrors. Every locked row passed on matched devices.
     - serious
     - Zero calibration in the first frame after reset (R13), and the ramp's
       sink-to-source ratio and its current built from repeated large unit
       devices (see the design notes).
     - function_mismatch and kernels_mismatch, 5 samples at ss_cold. The
       column bench prints cal_code, trim_code and code_zero in every run
       and sample.
   * - R13
     - A calibration that changes the ramp's depth leaves 2 eps c_cal,
       because each down period moves the ramp by (1 + 2 eps) LSB.
     - serious
     - The calibration shifts the count window and the result phase by trim
       periods instead, which moves the code by exactly trim. trim
       saturates at -12 and +12.
     - Column bench at every corner and sample: code_zero within one code of
       0. Logic testbench cases calibration_negative, calibration_positive,
       calibration_low_limit and calibration_high_limit (logic_bench).
   * - R14
     - The comparator falls about 3 us after the ramp passes below outp, so a
       conversion near -15 gives a low pulse shorter than a clock, which the
       synchroniser misses, and reads -16 with overflow.
     - serious
     - The ramp falls 26 periods (phases 10 to 35), 10 LSB past half a full
       scale, and the window opens at phase 49, so the lowest code still
       sees a low pulse of several us for a trim down to about -9.
     - The column bench's overrange conversion (operands 10% past negative
       full scale, near -15 at ss_cold) must read without overflow at every
       corner (project row overrange_negative). Logic testbench case
       short_pulse.
   * - R15
     - The nA mirrors, once sized for matching, settle for 100 us or more
       after power-up, so a calibration right after power-up keeps a wrong
       trim.
     - moderate
     - The reset hold time after power-up is measured and stated.
     - ``make powerup`` at ss_cold, recorded in doc/crossing_runs.rst.
   * - R16
     - With a shifted window the count runs into the write phases.
     - minor
     - None needed: a write step reaches the active read node through an
       off gate of under 1 fF against 0.5 pF, under 0.02 LSB.
     - Column bench, whose windows cross phase 61 in every frame. Logic
       testbench case window_in_write, with trims up to +12.
   * - R17
     - The ramp resets to its own column's outn. On a ramp shared by four
       columns, column k measures half its own signal plus half of column
       0's, and its zero moves with the load mismatch between the columns.
     - serious
     - A differential-difference comparator in every column (ramp against
       vref, outn against outp), vref from a replica load in the bias, and
       the ramp reset to vref. The column and the row use the same bias and
       comparator cells.
     - The column's locked rows on the new converter (``signoff run
       signoff/akasha_column.toml``), and the row bench's span, zero code and
       kernel error of every column at every corner and with 3 mismatch
       samples (``signoff run signoff/row.toml``).
   * - R18
     - After a trip the first stage rises to the tails, the vref and outp
       devices leave saturation, and the moving tails couple charge onto the
       shared ramp, estimated at 0.6 LSB a column.
     - serious
     - A long, narrow diode clamps stage1 at 0.52 to 0.62 V, at least 0.4 V
       below the tails, and stage1 still crosses the second stage's
       threshold at ss_cold. The coupling proved far smaller than estimated
       (see the design notes).
     - row_crosstalk at every corner and row_crosstalk_mismatch in
       signoff/row.toml. The planted fault row_clamp_dropped is not caught
       and is listed in signoff/pending.
   * - R19
     - A vref sampled for each column stores the column's own first-stage
       kick from the fall and moves only its negative codes.
     - serious
     - No sampled vref. One vref line from the replica load, decoupled by
       1.8 pF, serves every column.
     - Row bench: the Sobel and negative full-scale conversions of every
       column, within the row's kernel and span rows at every corner.
   * - R20
     - A row run of four cores at three corners with five mismatch samples
       takes far longer than CI allows.
     - moderate
     - A short row run: calibration and five frames, 3 mismatch samples at
       ss_cold, the kit clock buffer left out of the benches and a 100 ns
       step limit in the row deck. The specification's three kernels stay on
       the column.
     - CI time of ``.ci/run``, given in each closing note.
   * - R21
     - A power-on reset that releases as vdd settles starts the calibration
       before the nA mirrors have settled.
     - moderate
     - After every reset release the control runs three frames with valid
       low before the calibration frame.
     - ``make powerup`` with rst_n released as vdd becomes valid, recorded
       in doc/crossing_runs.rst. Logic testbench case waiting_frames.
   * - R22
     - The row budget left out the replica, three comparator bias lines and
       the second stage, and counted the logic low.
     - minor
     - Power is measured, not budgeted: the row bench's analog power and the
       routed row control's power, each over four.
     - row_analog_power and row_logic_power in signoff/row.toml, and their
       goal of 2 uW a column.
   * - R23
     - rst_n is released asynchronously, so a release near a clock edge can
       split the first phase across registers.
     - moderate
     - rst_n is asserted asynchronously and released through a two-flop
       synchroniser inside the control.
     - Logic testbench case release_near_edge (3 ps either side of an edge),
       and the flow's recovery and removal checks on the synchronised reset
       (``make flow``).
   * - R24
     - CI skipped the plot test because matplotlib was not installed.
     - minor
     - ``.ci/run`` installs matplotlib, and the test has no skip condition.
     - pytest in ``.ci/run``, with no skipped case.
   * - L1
     - The ramp's units, the comparator's pairs and the bias's reference
       array carried the column's matching, but were simulated from their
       schematics with estimated wire loads, so the column had never been
       checked as a macro that a chip could place.
     - serious
     - Every analog block is drawn with its matching (common-centroid quad
       and interleaved tails in the comparator, matched unit rows with
       dummies in the ramp, a common-centroid reference array in the bias,
       kit cells in the drivers), and the column and the row are assembled
       as macros with LEF views. The wire-load estimates between blocks left
       the column's and the row's schematics, because the macros hold the
       drawn wires.
     - ``signoff run`` on signoff/bias.toml, comparator.toml, ramp.toml,
       drivers.toml, column.toml and row4.toml (DRC, LVS, extraction, each
       block's own row, the macros' LEF check and their rows on the
       extracted macro); the column and row configurations simulate every
       block from its layout.
   * - L2
     - Magic's ``writeall force`` writes every cell back to the file it was
       read from, so a kit cell placed with ``getcell`` from the kit was
       written into the PDK as root.
     - serious
     - Kit cells are read from copies in the build folder (``kit_cell`` in
       layout/common.tcl), and layout/build.tcl stops before writing if any
       cell was read from the kit. The five kit cells that had been written
       match the kit's GDS in every drawing layer, and their file times were
       set back to the kit's.
     - ``make layout`` (the check in layout/build.tcl); an XOR of the five
       cells against the kit's GDS in KLayout, run by hand.
   * - L3
     - ``make signoff`` ran every configuration with every core, so up to 24
       simulations shared 8 cores, and in one CI run a row bench passed its
       30-minute time-out, which failed every row of signoff/row.toml.
     - serious
     - The long configurations run side by side with four cores each and
       the short ones in turn on one more. The row bench's time-out is 60
       minutes.
     - ``.ci/run`` on a clean clone.
   * - L4
     - The drawn comparator's first stage carries 14.5 fF of wiring, and its
       rise delay is about three times the schematic's.
     - moderate
     - Kept. The calibration removes the delay and the count window holds
       it. No single drawing slip moves it past its block row.
     - comparator_rise_delay in signoff/comparator.toml; the column's and
       the row's rows on the drawn converter.
   * - L5
     - The model's ramp deck began from a settled vref, while the column's
       and the row's resets dump a ramp about 35 mV high into vref, so the
       model misplaced the zero conversion against the calibration.
     - moderate
     - The ramp decks run a whole frame first. The column's model still
       read one code apart on each kernel at tt until R25 was fixed.
     - model_agreement in signoff/akasha_column.toml;
       row_model_agreement in signoff/row.toml.
   * - L6
     - A row of four blackboxed macros needs pins on the edges, rails that a
       chip can strap, and a netlist view with its supply pins.
     - minor
     - Pins on metal at the macros' edges, vdd and vss rails along both side
       edges, LEF views written by Magic, and Verilog blackboxes with vdd and
       vss under USE_POWER_PINS in macros/.
     - lef check of signoff/column.toml and signoff/row4.toml;
       tests/test_macros.py (blackbox ports against the SPICE ports).
   * - L7
     - A layout slip that LVS passes and only an extracted row catches was
       to be planted in a converter block.
     - minor
     - None planted: eight single slips in the comparator each passed LVS
       and met its delay row, and a dummy left out moves no nominal figure.
       The planted layout slip, the mirror's stage1 tap on the wrong strip,
       is caught by LVS.
     - comparator_mirror_tap_on_source in signoff/comparator.toml; the
       design note "Layout slips that only the extracted simulation could
       catch"; listed in signoff/pending.
   * - R25
     - model_agreement read 1.5 LSB at tt on the drawn converter. The model's
       zero tripped 0.12 period after the transistors', whose zero sat 0.09
       period before an edge, so the whole-code trims differed by one.
     - serious
     - The ramp deck is the column without its control, loaded and driven
       as the column bench is, with seven sums from -4.4 to +4.4, and the
       comparator's rise delay is a table over outp - outn fitted against
       the model's own crossing. The zero conversion now agrees within
       0.012 period and model_agreement reads 0 LSB at every corner.
     - model_agreement at tt, ss_cold and ff_hot in
       signoff/akasha_column.toml; timing_error_periods of the model bench,
       printed for each conversion.
   * - R26
     - The row reads 0.10 LSB of crosstalk with every clamp and 0.059 LSB
       with one left out, so the clamp fault cannot be caught.
     - moderate
     - The clamp stays for a measured reason: on the drawn block it cuts the
       recovery after a trip from 5.3 to 3.6 us at tt, at 0.6 us of rise
       delay. The path was traced in the row run at tt (the release step,
       and the kicks at the other columns' comparator edges), but wiring
       from the diode line and the tail to the ramp is not it. See the
       design note "Crosstalk of the drawn row".
     - row_crosstalk at every corner; the clamp fault stays listed in
       signoff/pending, and so does a fault on the path until one is
       planted.
   * - R27
     - No layout slip was found that LVS passes and an extracted row
       catches.
     - moderate
     - A write line beside the column's ramp was sized by hand runs (5 fF
       moves the Laplacian by three codes). The column macro keeps its ramp
       between vss lines at the far side from the control lines, so no
       single routing slip puts that much on it.
     - layout_fault_extracted_only in signoff/pending.
   * - R28
     - CI took 1437 s on a clean clone alone, with no room for new rows.
     - moderate
     - New figures go onto the runs that exist: the model bench prints
       timing_error_periods from its own transistor column, and the ramp
       decks run one transient of eight frames in place of three of two.
     - CI time in the closing note of each submission.
   * - R29
     - The calibration frame leaves out the memories' pedestals.
     - minor
     - None yet. It stays within the one-code row, and a calibration
       through the memories is a later step.
     - row_zero and row_zero_mismatch in signoff/row.toml.
   * - R30
     - The routed row control at N = 4 takes 3.38 uW, most of it in
       registers and the clock tree.
     - moderate
     - A later step: a capture of the shared phase counter on each trip.
     - Later: logic power per column from the flow at N = 1, 4 and 16.
   * - R31
     - The stored operands sit on MIM to vss while vcm_a and vcm_w hang
       from vdd, so supply ripple reaches only the reference side.
     - serious
     - A later step: storage and reference that move together.
     - Later: ripple rows of the row bench at every corner.
   * - R32
     - Half-period timing does not close model agreement.
     - moderate
     - The model's trip time closes it (R25). The 5-bit code and the
       whole-period trim stay as built, and a 6-bit fine code is a later
       step.
     - model_agreement and timing_error_periods at three corners.
   * - R33
     - A rise in the last half period of the window would round past +15.
     - moderate
     - A later step, with the fine code.
     - Later: logic bench cases with a rise in the first and last half
       period.
   * - R34
     - The plan's row power table let the shared sequencer fall without
       changing it.
     - moderate
     - A later step, with the shared time base.
     - Later: power a column from the row bench and the flow at N = 1, 4
       and 16.
   * - R35
     - Ripple rows in separate runs would add about 1670 s to CI.
     - moderate
     - A later step: one ripple run a corner with both tones.
     - Later: CI time in the closing note.
   * - R36
     - A trip in phase 92 with a trim of +12 is first seen in phase 94.
     - minor
     - A later step, with the fine code's synchronisers.
     - Later: logic bench case with the largest trim and a rise in
       phase 92.
   * - R37
     - Beside the trim, the model read negative sums more negative than
       the transistors.
     - moderate
     - The rise delay table spans -4.4 to +4.4, so the fall, its kick and
       the undershoot of negative sums are fitted with the zero. Negative
       full scale still rises 0.035 to 0.089 period early and the
       overrange conversion 0.095 to 0.159, from the memory's read levels.
     - timing_error_periods at three corners, listed in signoff/pending
       against 0.03 period.
   * - L8
     - +4 overflowed at 70 C and 1.71 V with high R and C, because the ramp
       reference's long units lost 15.6% of current over temperature.
     - serious
     - Ramp reference of sixteen reference-array units in series.
     - column_hot_overflow in signoff/column_hot.toml.
