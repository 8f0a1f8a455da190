akasha-column datasheet
=======================

akasha-column is one column of an analog compute-in-memory array on SKY130. You
write four activations and four signed weights into it as voltages, and it
returns their dot product as a signed 5-bit code every 100 clock periods, which
is 10,000 results per second at its 1 MHz clock. Each pair is multiplied by a
subthreshold PMOS Gilbert cell, the four differential currents are summed into
two diode-connected NMOS loads, and a single-slope converter turns the load
voltage into the code. Its comparator compares the ramp against a shared
reference with the load voltage, so several columns can share one ramp, and
the same cells build a row of four (see "Row of four columns"). The first
conversion after every reset calibrates each column's zero.

The column follows the analog arithmetic unit of the focal-plane processor in
"A Multi-Processing 10 000 frames/s CMOS Image Sensor for Machine Vision"
(Dubois, Ginhac, Paindavoine), Section IV-C.

Block diagram
-------------

::

    a_in[3:0] --> amem x4 --> a[3:0] --+
    w_in[3:0] --> amem x4 --> w[3:0] --+--> gilbert x4 --> outp, outn --> load
                                       |                     |      |
    iref --> bias --> vbp, vbc, vcm_a, vcm_w, vbn, iramp     |      |
                  --> vref (replica load) --------+          v      v
                                                  +--> comparator: ramp - vref against outp - outn
                                                  +--> ramp (MIM, iramp), reset to vref
                                                             | cmp
    clk, rst_n --> row_ctrl, N = 1 (SystemVerilog) ----------+--> drivers --> write, read, precharge, reset, down
                                                             +--> code[4:0], valid, overflow, load, trim[4:0]

Every memory cell holds two sets of its operand on MIM capacitors (0.51 pF a
set for an activation, 1.53 pF for a weight), so that one set is converted
while you write the other. The core
(eight memory cells, four multipliers and the loads) is drawn in Magic, and
every figure below that involves it comes from its extracted layout.

Operation
---------

Operands are voltages about the common modes vcm_a and vcm_w that the column
puts out. A normalised operand of +1 is +50 mV, so the summed input of the
four products runs from -4 to +4. A positive product raises outp against outn
and gives a positive code.

One frame is 100 clock periods. While load is high (phases 61 to 95) the idle
set follows a_in and w_in, so your operands must be settled there by phase 61
and held until phase 95. In the next frame that set is read and converted,
and its code appears with valid high for one period in phase 95, whatever
the trim. The code is held until the next one.

The code is the dot product scaled by the converter, with zero at code 0. At
tt a summed input of +4 reads +12 and -4 reads -11. For a dot product in
normalised units, correct the code with your column's own zero and
full-scale conversions, as the specification does: the estimated sum is
4 (c - c_0) / (c_fs - c_0).

Overflow is set with code +15 when the comparator never trips in the count
window, and with code -16 when it stays high through the window. Inputs
within -4.4 to +4 overflow at none of the 24 crossings of the operating
conditions (see "Operating conditions").

Reset and calibration
---------------------

rst_n may be asserted and released at any time, with no relation to the
clock. It clears every register at once, and its release is synchronised
inside the control by two registers. After every release the control runs
three ordinary frames with valid low, which give the ramp's nA mirrors time
to settle after power-up, and then a calibration frame. You can therefore
drive rst_n from a power-on reset that releases as soon as vdd is valid. At
ss_cold that calibration gives the same trim as a calibration on a settled
column (see doc/crossing_runs.rst, ``make powerup``).

In the calibration frame both read gates stay open and the precharge stays
closed, so every multiplier sees exactly zero. The frame converts as usual,
shows its code and overflow with valid low, and stores the code, saturated
to -12 and +12, on trim[4:0]. Every later frame opens its count window trim
periods later, so the zero conversion reads 0 within one code. The idle set
is written as usual in the waiting and calibration frames. Phase 0 of the
first waiting frame starts at the second rising clock edge after the
release, and the first valid code appears 495 periods after that edge. It is
the conversion of the set written in the calibration frame. To recalibrate,
assert rst_n again.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Phase
     - Action
   * - 0
     - pre closed, read gates open, the sets swap roles
   * - 1
     - pre open, read gates still open
   * - 2 to 98
     - read gates of the active set closed
   * - 0 to 9, and 93 to 99
     - ramp held at vref
   * - 10 to 35
     - ramp falls 26 LSB
   * - 49 to 80, plus trim
     - count window, 32 periods
   * - 95
     - code, overflow and valid updated, valid high for one period
   * - 61 to 95
     - write gates of the idle set closed, load high
   * - 99
     - read gates open before the next precharge

Ports
-----

.. list-table:: column
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - iref
     - input
     - 100 nA reference current into the pin
   * - a_in0 to a_in3
     - analog input
     - activations, vcm_a plus or minus 50 mV
   * - w_in0 to w_in3
     - analog input
     - weights, vcm_w plus or minus 50 mV
   * - vcm_a, vcm_w
     - analog output
     - common modes for your writer, drawing no current
   * - wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn
     - input
     - controls from column_ctrl, through the kit-cell drivers
   * - cmp
     - output
     - comparator output to column_ctrl

.. list-table:: column_ctrl
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 1 MHz conversion clock
   * - rst_n
     - input
     - reset, active low, asserted at any time, released through two
       registers, followed by three waiting frames and a calibration frame
   * - cmp
     - input
     - comparator output, synchronised inside by two registers
   * - wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn
     - output
     - gate controls, to the kit-cell drivers
   * - code[4:0]
     - output
     - result, two's complement, held until the next one
   * - valid
     - output
     - high for one period when code is updated, low in the calibration frame
   * - overflow
     - output
     - no transition in the window (code -16 or +15)
   * - load
     - output
     - the idle set is open for writing
   * - trim[4:0]
     - output
     - count-window shift from the last calibration frame, two's complement

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corners simulated
   * - Supply vdd
     - 1.71 to 1.89 V
     - 1.71 V (ss_cold), 1.8 V (tt), 1.89 V (ff_hot)
   * - Temperature
     - 0 to 70 C
     - 0 C, 27 C, 70 C
   * - Reference iref
     - 100 nA
     - 100 nA
   * - Operands
     - common mode plus or minus 50 mV
     - up to 10% past full scale
   * - Clock
     - 1 MHz
     - 1 MHz

ss_cold is ss transistors with high resistors and capacitors, and ff_hot is ff
transistors with low ones. The whole column was also run once outside CI at
all 24 crossings of tt, ss and ff transistors, 1.71 and 1.89 V, 0 and 70 C,
and high or low resistors and capacitors (doc/crossing_runs.rst). The span
between the full-scale conversions is 20 to 27 codes there, and no
conversion from -4.4 to +4 overflows. The LSB follows the MIM capacitors'
corner by about 12% each way, while temperature moves the span by at most
one code. CI runs the whole column at ss and at ff, 1.71 V and 70 C with
high resistors and capacitors (``signoff/column_hot.toml``), where the LSB
is smallest against the full scale.

Performance
-----------

Every figure below comes from one run of ``signoff run
signoff/akasha_column.toml`` on this tree (2026-12-23), unless its row names
another run. "Extracted" means that every block (core, bias, ramp,
comparator and drivers) was simulated from its extracted layout, joined by
the column's schematic without wire loads between the blocks. "Schematic"
means a bench of schematic cells loaded with the core's extracted wire
capacitances. Model figures come from the real-number model fitted at the
same corner. Mismatch rows use fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 12 10 20

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Span between the full-scale conversions, typical (function_typical)
     - 22 to 28 codes
     - 23
     -
     -
     - extracted
   * - Span, every corner (function_corners)
     - 18 to 30 codes
     - 23
     - 27
     - 20
     - extracted
   * - Span with mismatch, 5 samples (function_mismatch)
     - 18 to 30 codes
     -
     - 26 to 28
     -
     - extracted
   * - Worst kernel error, typical (kernels_typical)
     - 1.5 LSB
     - 0.80
     -
     -
     - extracted
   * - Worst kernel error, every corner (kernels_corners)
     - 2.5 LSB
     - 0.80
     - 0.48
     - 0.50
     - extracted
   * - Worst kernel error with mismatch, 5 samples (kernels_mismatch)
     - 2.5 LSB
     -
     - 0.52 to 1.48
     -
     - extracted
   * - Output offset sigma, 30 samples (offset_sigma, and its stretch row)
     - 3 LSB (stretch 1.5 LSB)
     - 1.71 (stretch missed)
     -
     -
     - extracted
   * - Largest two-tone spur (intermod)
     - -25 dBc
     - -39.9
     - -38.9
     - -41.2
     - schematic
   * - Droop over 100 us at 70 C (droop)
     - 2 mV
     - 0.009
     - 0.004
     - 0.041
     - schematic
   * - Analog power at 10,000 results per second (analog_power)
     - 4 uW
     - 1.29
     -
     -
     - extracted
   * - Logic power, routed (logic_power)
     - 4 uW
     - 1.97
     -
     -
     - routed netlist
   * - Analog and logic power (power goal)
     - 4 uW
     - 3.27
     -
     -
     - extracted and routed
   * - Model against transistors on the kernels (model_agreement)
     - 1 LSB
     - 0
     - 0
     - 0
     - model and extracted
   * - Model's comparator rise against the transistors' (model_timing_error,
       own row, missed)
     - 0.03 period
     - 0.093
     - 0.104
     - 0.129
     - model and extracted
   * - Integral nonlinearity, stretch (model_inl)
     - 0.75 LSB
     - 0.18
     - 0.25
     - 0.27
     - model
   * - Span of the fitted model (model_span, own row)
     - 18 to 30 codes
     - 23
     - 27
     - 20
     - model
   * - Failures of the logic testbench (logic_bench)
     - 0
     - 0
     -
     -
     - RTL and model
   * - Unknown outputs after reset in Icarus (logic_reset)
     - 0
     - 0
     -
     -
     - RTL
   * - Routing and DRC violations (flow_violations)
     - 0
     - 0
     -
     -
     - routed netlist
   * - Worst setup slack, slow and fast, 5% derate (setup_slack)
     - 0 ns or more
     - 8.74
     -
     -
     - routed netlist
   * - Worst hold slack, slow and fast, 5% derate (hold_slack)
     - 0 ns or more
     - 0.060
     -
     -
     - routed netlist
   * - Overflow 10% past negative full scale (overrange_negative, own row)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Ramp fall per down period (ramp_fall, own row)
     - 0.9 to 1.1 LSB
     - 0.996
     - 0.999
     - 0.991
     - extracted
   * - Sigma of the ramp fall, 30 samples (ramp_fall_mismatch, own row)
     - 0.03 LSB
     - 0.023
     -
     -
     - extracted
   * - LSB spread, 30 samples (ramp_lsb_mismatch, own row)
     - 0.03
     - 0.023
     -
     -
     - extracted
   * - Full scale of the drawn core alone (core_full_scale, signoff/core.toml)
     - 12 to 21 mV
     - 16.8
     - 16.9
     - 16.7
     - extracted

The routed flow's slack is the worst of its slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty corners, each timed on its own. The setup
figure is the 10 ns bound on cmp into the first synchroniser register, and
the hold figure is the removal check of the synchronised reset at the fast
corner. The offset's stretch row (1.5 LSB), met by the column's earlier
single-pair comparator, is missed since the second input pair was added (see
doc/design_notes.rst). model_timing_error, the project's own row on the
model's timing, is missed and listed in signoff/pending (see "Open items").
Every drawn block also passes the
KLayout and Magic design rules with no error and matches its schematic in
LVS (``signoff run signoff/core.toml`` and the other blocks' configurations,
see "Layout").

Codes of the column's conversions in the same run, after its calibration
frame:

.. list-table::
   :header-rows: 1

   * - Conversion
     - Sum
     - tt
     - ss_cold
     - ff_hot
   * - calibration (trim)
     - 0
     - 0
     - 2
     - -1
   * - zero
     - 0
     - 0
     - 0
     - 0
   * - full scale
     - 4
     - 12
     - 13
     - 10
   * - negative full scale
     - -4
     - -11
     - -14
     - -10
   * - Sobel partial sum
     - -1.7
     - -5
     - -6
     - -4
   * - Laplacian partial sum
     - 1.4
     - 5
     - 5
     - 4
   * - steered to 30 degrees
     - 1.862
     - 6
     - 6
     - 5
   * - overrange
     - -4.4
     - -12
     - -15
     - -11

Power
-----

Analog power is 1.29 uW at tt over five whole frames of the column bench,
the 100 nA reference included. The split by block comes from
``benches/power_split.sp`` (``signoff sim signoff/crossings/datasheet.toml
power_split --corner tt``, extracted core and schematic converter, 2026-12-22,
before the converter was drawn), which runs one frame
of the column's controls with every block on its own supply source. Its total
is 1.21 uW, because it leaves out the writer's operand steps and the logic's
bridges of the column bench.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (uW)
   * - reference current (100 nA from vdd)
     - 0.18
   * - bias, with the replica load for vref
     - 0.28
   * - core (multiplier tails into the loads)
     - 0.35
   * - comparator (two 70 nA tails, 20 nA second stage, 10 nA bias line)
     - 0.36
   * - ramp
     - 0.03
   * - drivers
     - 0.02
   * - conversion control, routed, N = 1
     - 1.97
   * - total, analog from the column bench and logic from the flow
     - 3.27

The logic figure is the routed flow's report at the typical Liberty corner
(tt, 25 C, 1.80 V), with the switching activity of the logic testbench
simulated on the routed netlist. The count, code, overflow and trim registers
are clocked through the kit's integrated clock gate only in their own phases,
and the clock tree is built without insertion delay. Together these took the
control from 2.54 to 1.97 uW.

Noise
-----

ngspice has no periodic noise analysis, and its devices make no noise in a
transient run, so the noise of this clocked circuit is only an estimate. It
comes from ``.noise`` of the extracted core with its read nodes following
their inputs, and of the comparator biased at its trip point
(``make noise`` on 2026-12-22, ``benches/noise.sp``, before the converter was
drawn), each integrated from 1 Hz to 100 MHz
and taken in LSB with 1 LSB = 1.244 mV. The core's band is set by the loads
and the summing-line capacitance, which now includes the comparator's second
input pair (about 0.5 MHz), and the comparator's is that of its first stage
(about 120 kHz), referred to its input.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - core, v(outp, outn), full scale (mV rms)
     - 0.154
     - 0.143
     - 0.167
   * - comparator, both input pairs, input-referred (mV rms)
     - 0.198
     - 0.189
     - 0.208
   * - total (LSB rms)
     - 0.20
     - 0.19
     - 0.21

The estimate leaves out the ramp's current noise, which ``.noise`` cannot
reach across the fall and the rise, and the ramp's reset kT/C of about 45 uV.
A hand estimate puts the ramp's share at 0.1 to 0.2 mV rms, as large as the
core's. With about 0.2 LSB rms, a conversion within 0.5 LSB of a code edge
can read either code.

Row of four columns
-------------------

``row4`` puts four columns on one ramp: one bias, four drawn cores, four
comparators, one ramp (``ramp_row``) and one set of drivers
(``drivers_row``), controlled by ``row_ctrl`` with N = 4. You write and read
each column as you would a single column, through a_in0_k to a_in3_k and
w_in0_k to w_in3_k for column k, in the same phases. Every column publishes
its code and overflow in phase 95 with one valid, and has its own trim from
the one calibration frame, so you correct each column with its own zero and
full-scale conversions. The timing, the reset and the calibration are those
of the column.

The ramp carries four comparator gates, so ``ramp_row`` has twice the
column's ramp current and a 3.6 pF capacitor, and one LSB is within 2% of the
column's. vref is one line from the bias's replica load, decoupled by 1.8 pF,
and the ramp resets to it in phases 93 to 99 and 0 to 9. The memory lines
carry four cores' gates, so ``drivers_row`` drives them with buf_4 and inv_4
cells.

.. list-table:: row4
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - iref
     - input
     - 100 nA reference current into the pin
   * - a_in0_k to a_in3_k
     - analog input
     - activations of column k (k = 0 to 3), vcm_a plus or minus 50 mV
   * - w_in0_k to w_in3_k
     - analog input
     - weights of column k, vcm_w plus or minus 50 mV
   * - vcm_a, vcm_w
     - analog output
     - common modes for your writer, drawing no current
   * - wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn
     - input
     - controls from row_ctrl, through the row's drivers
   * - cmp_0 to cmp_3
     - output
     - comparator outputs to row_ctrl

.. list-table:: row_ctrl, N columns (column_ctrl is N = 1)
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - input
     - as for column_ctrl
   * - cmp[N-1:0]
     - input
     - comparator outputs, each synchronised inside by two registers
   * - wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn, load
     - output
     - shared gate controls
   * - code[5N-1:0], overflow[N-1:0], trim[5N-1:0]
     - output
     - column k in bits 5k+4 to 5k of code and trim, and bit k of overflow
   * - valid
     - output
     - high for one period in phase 95, for every column at once

The row bench (``benches/row.sp``, ``make row``) runs the four cores and
the row's converter, each block from its extracted layout, with ``row_ctrl``
through d_cosim. After the three waiting frames and the calibration frame,
five frames rotate zero, both full scales and the kernels through the
columns, so that every column has its own correction points. Column 0 holds
zero in frames 1 and 2, while the other three sit at positive and then at
negative full scale. These figures come from one run of ``signoff run
signoff/row.toml`` (2026-12-23, every block extracted, mismatch samples at
ss_cold with fixed seeds).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_cold, 3 samples
   * - span of every column
     - 18 to 30 codes
     - 24 to 25
     - 27 to 28
     - 21 to 22
     - 25 to 28
   * - worst kernel error of any column
     - 1.5 LSB at tt, 2.5 LSB
     - 0.80
     - 0.55
     - 0.75
     - 1.80
   * - largest calibrated zero code
     - 1 code
     - 0
     - 1
     - 0
     - 1
   * - conversions with overflow
     - 0
     - 0
     - 0
     - 0
     - 0
   * - crosstalk
     - 0.25 LSB
     - 0.100
     - 0.131
     - 0.088
     - 0.083 to 0.097
   * - analog power a column
     -
     - 0.91 uW
     - 0.74 uW
     - 1.31 uW
     -

Crosstalk is the move of column 0's comparator rise between frames 1 and 2,
in clock periods, taken from the comparator's output waveform. The
schematic row reads under 0.02 LSB and the drawn row about 0.1 LSB at tt.
It follows the other columns' comparators: in the row run at tt their state
at the ramp's release and their edges move the ramp against vref by 0.15 to
0.38 mV, and the held column crosses 0.11 mV higher in the frame where they
sit at -4. Runs with the extraction edited rule out the comparator's wiring
to the ramp and the decoupling of vref as the path (see the design notes).
Each comparator's first stage is clamped by a diode, which cuts its
recovery after a trip from 5.3 to 3.6 us at tt on the drawn block, for
0.6 us more rise delay that the calibration removes. The row without one
clamp reads 0.063 LSB.

Power a column at tt is 0.91 uW of analog power (the row bench's supply
power over five frames, divided by four) and 0.85 uW of logic (the routed
``row_ctrl`` at N = 4, 3.38 uW, divided by four), 1.76 uW in all, against
3.27 uW for a column on its own. ``row_ctrl`` at N = 4 routes with no
violation and has 7.78 ns of setup and 0.063 ns of hold slack at its slow and
fast corners.

The real-number model
---------------------

``model/row_analog.sv`` is a real-number SystemVerilog model of a row of N
columns on one ramp, and ``model/column_analog.sv`` is the column as a row
of one for the logic testbenches. ``model/row_model_tb.sv`` runs a row of
any N, the column as N = 1, with the conversion control ``rtl/row_ctrl.sv``
itself. Each multiplier is
I_tail tanh(alpha (v_a - o_a)) tanh(beta (v_w - o_w)), each load is a
diode from weak into moderate inversion,
V = V_T0 + 2 n U_T ln(exp(sqrt(I / I_S)) - 1), and each read node is the
stored operand times the memory's read gain plus its pedestal, with a droop
while it is read. The ramp is measured from vref. It falls and rises at
rates that follow the share of the row's comparators that are high, with
steps at its release and turn, and each comparator's edge kicks it. Column
k's comparator trips where the ramp equals V(outp_k) - V(outn_k) plus an
offset, which is the differential-difference comparator's
V(ramp) - V(vref) = V(outp) - V(outn). Its rise delay is a table over
V(outp_k) - V(outn_k) at the crossing, and its fall delay is one figure.
Its defaults are the block fits at tt.

The model bench (``make model``) fits these parameters at each corner from
five block decks in ``benches/model``: a DC sweep of every multiplier into
the loads, a current sweep of the loads over 20 to 200 nA, a write and read
of the memory, the ramp deck, and a DC sweep of the comparator. The ramp
deck is the column without its control. Its ramp controls pass through the
same bridges as the column bench's control, because the step at the ramp's
turn follows their edge, and its operands are driven onto the read nodes,
so the summing lines sit on the loads' own impedance. It runs eight frames,
the first to settle and then one at each of seven sums from -4.4 to +4.4.
The bench runs the model on the deck's frames with its memory taken out,
and the rise delay at each sum is the deck's comparator rise less the
model's own crossing, so the table takes up what the ramp's equations leave
out. The memory deck drives its controls through the same bridges. The
bench then runs the model and the transistor column on the same conversions
and prints model_agreement and timing_error_periods (the worst difference
between the model's comparator rise and the transistors' over the
calibration and the seven conversions, unquantised, in clock periods), and
the model over 161 summed inputs from -4 to +4 for model_inl. The row model
bench (``signoff sim signoff/row.toml row_model
--corner tt``) fits the row from the same decks with the row's ramp deck,
four comparators on one core, and compares the model with its own transistor
row on the row bench's frames, each column corrected by its own zero and
full-scale conversions.

To run the model on your own operands, compile it with Icarus
(``iverilog -g2012 -s row_model_tb -P row_model_tb.N=4 rtl/row_ctrl.sv
model/row_analog.sv model/row_model_tb.sv``) and give vvp a file of frames,
one line a frame of four activations and four weights in normalised units
for each column in turn, as ``+conversions=FILE +results=FILE``, and
optionally the fits of a corner as ``+parameters=FILE`` (the model bench
writes them into its run folder). ``akasha/modelrun.py`` does this from
Python, for the column and for a row.

Image run
---------

``make image`` fits the row model at tt and runs a 16 by 16 image with a
step edge at a different angle in each quadrant (0, 30, 60 and 135 degrees)
through the Sobel, Laplacian and 30-degree steered masks, as four-tap
partial sums (980 in all). The row converts four partial sums in each frame,
one a column. The first two frames convert zero and full scale in every
column, and each column's codes are compared with numpy's sums after the
two-point correction from its own two conversions.

In the image run of ``make image`` (row model fitted at tt on the drawn
converter, 2026-12-23) every column's zero conversion reads 0 and its +4
conversion 12, every column trims -1, and no partial sum overflows.

.. list-table::
   :header-rows: 1

   * - Mask
     - Partial sums
     - Worst error (LSB)
     - RMS error (LSB)
   * - Sobel
     - 392
     - 1.20
     - 0.49
   * - Laplacian
     - 392
     - 1.00
     - 0.51
   * - steered to 30 degrees
     - 196
     - 1.44
     - 0.53
   * - all
     - 980
     - 1.44
     - 0.51

These are model figures. The rounding of a code alone gives up to 0.5 LSB
and about 0.29 LSB rms. Through the column model on the schematic converter
the worst error was 1.40 LSB and the rms 0.46 LSB.

Layout
------

Every analog block is drawn by a Magic script in ``layout/`` from the PDK's
device generators and kit cells, wired on metal by coordinates, and built
by ``make layout`` in one Magic session into ``build/layout``. Each block has
its own configuration in ``signoff/``, whose run checks DRC in KLayout's deck
and Magic's full rules, LVS, extraction, and one row on the block alone at
the three corners. The whole column and the row are simulated from these
extracted blocks. The figures in the table come from ``signoff run
signoff/BLOCK.toml`` on each block (2026-12-23, this tree, SIGNOFF PASS),
on the extracted layouts.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching
     - Own row, extracted, tt / ss_cold / ff_hot
   * - core
     - 182.8 x 151.7
     - memories in mirrored pairs, common-centroid load pair
     - core_full_scale 16.8 / 16.9 / 16.7 mV (12 to 21)
   * - bias
     - 100.0 x 67.4
     - 16-unit reference array common-centroid with the units that copy it,
       dummies at the array's ends, PMOS mirror pairs side by side
     - bias_ramp_sink 6.42 / 6.39 / 6.47 nA (4.0 to 8.2)
   * - comparator
     - 76.0 x 74.9
     - the two input pairs as one common-centroid quad of split devices with
       dummies, tail units interleaved about the diode, mirror between dummies
     - comparator_rise_delay 2.47 / 3.06 / 2.04 us (1.5 to 3.9)
   * - ramp
     - 168.0 x 34.0
     - source and copy units interdigitated in one row, reference and sink
       units common-centroid in another, dummies at both ends, ramp and vref
       between vss lines
     - ramp_fall 0.990 / 1.001 / 0.984 LSB (0.9 to 1.1)
   * - ramp_row
     - 264.4 x 44.0
     - as ramp, with two source, two copy, four reference and four sink units
     - ramp_row_fall 0.986 / 0.999 / 0.982 LSB (0.9 to 1.1)
   * - drivers
     - 19.7 x 5.7
     - kit buf_1 and inv_1 cells in one row between tap cells
     - drivers_column_edge 0.49 / 0.67 / 0.45 ns (at most 0.9)
   * - drivers_row
     - 31.2 x 5.7
     - kit buf_4 and inv_4 cells on the memory lines
     - drivers_row_edge 0.58 / 0.71 / 0.55 ns (at most 0.9)

The comparator's rise delay is set by the capacitance on its first stage,
which swings on a 20 nA mirror. The drawn stage1 carries 14.5 fF of wiring,
and the delay is about three times the schematic's (0.84, 1.29 and 0.55 us).
The calibration removes the delay, and the count window holds it. The
ramp's drawn LSB is 4 to 5% below its schematic's (``signoff sim
signoff/ramp.toml ramp ramp_row`` with and without ``--schematic``), in part
because Magic counts metal4 over metal3 across the MIM capacitor on top of
the capacitor itself.

The column macro
~~~~~~~~~~~~~~~~

``layout/column.tcl`` places the drawn blocks into the ``column`` macro
(198.8 by 265.9 um): the ramp and the drivers along the bottom edge, the
comparator and the bias above them, and the core on top. Its pins are on
metal at the edges: the operand inputs at the top, the controls and cmp at
the bottom, iref, vcm_a and vcm_w on the right, and vss and vdd as metal4
rails over the whole left and right edges. ``make layout`` also writes its
LEF view, ``build/layout/column.lef``, with Magic, and
``macros/column.v`` is its blackbox for a chip's netlist, with vdd and vss
under ``USE_POWER_PINS``. ``signoff run signoff/column.toml`` checks DRC,
LVS, extraction and the LEF view, and the column's span and kernels on the
extracted macro alone.

The row macro
~~~~~~~~~~~~~

``layout/row4.tcl`` places four cores side by side (795.2 by 327.0 um), each
comparator under its own core with columns 0 and 1 mirrored, and the bias,
``ramp_row`` and ``drivers_row`` along the bottom. The gaps between the
cores bridge only the shared lines, never outp or outn. ramp and vref rise
at the row's centre on metal3, each with a vss line on both sides, and join
the comparators' shared lines there, so the row is symmetric about its
centre. The control lines run in a channel over the drivers to both ends,
away from ramp and vref. The operand inputs of every column are at the top
edge, the controls and cmp_0 to cmp_3 at the bottom, iref, vcm_a and vcm_w
on the right, and vss and vdd as 3 um metal3 rails over both side edges.
``make layout`` writes its LEF view, ``build/layout/row4.lef``, and
``macros/row4.v`` is its blackbox. ``signoff run signoff/row4.toml`` checks
DRC, LVS (873 devices), extraction and the LEF view, and the row's crosstalk
on the extracted macro alone with the row bench.

The macros' own rows, from ``signoff run signoff/column.toml`` and
``signoff run signoff/row4.toml`` (2026-12-23, both SIGNOFF PASS), on the
extracted macros with their drawn wires:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - column_span (column macro)
     - 18 to 30 codes
     - 24
     - 28
     - 20
   * - column_kernels (column macro)
     - 2.5 LSB
     - 0.80
     - 0.48
     - 0.50
   * - row crosstalk (row macro)
     - 0.25 LSB
     - 0.102
     - 0.133
     - 0.074

In the same row macro runs every column's span is 24 or 25 codes at tt, 28
or 29 at ss_cold and 21 or 22 at ff_hot, the worst kernel error 0.80, 1.48
and 0.75 LSB, and the analog power 0.93, 0.75 and 1.34 uW a column. The
drawn row's crosstalk is about 0.07 LSB above its
schematic's at tt (0.015 LSB), and its path has not been found: the cmp
outputs couple to no shared line, column 0's nets couple to the other
columns by 7 aF, and moving the couplings of iramp, vbn and iref to vss
leaves it.


Plots
-----

``make plots`` makes these from their own runs (matplotlib needed).

.. figure:: transfer.png

   Transfer curve: the model over 161 summed inputs at tt, with the transistor
   column's conversions of the same run (model bench).

.. figure:: kernels.png

   Kernel errors after the two-point correction at the three corners
   (column bench, extracted core).

.. figure:: spectrum.png

   Two-tone spectrum of one multiplier into the loads at tt (intermod bench,
   schematic with the extracted summing-line loads).

.. figure:: droop.png

   Stored operands while read, at 70 C (droop bench, schematic with the
   extracted read-node loads).

.. figure:: image.png

   Image run at tt: input, numpy's steered gradient after the correction, and
   the row model's codes, four partial sums a frame.

.. figure:: core_layout.png

   The drawn core (182.8 by 151.7 um), from ``make layout-png``.

.. figure:: column_layout.png

   The column macro (198.8 by 265.9 um), from ``make layout-png``.

.. figure:: row4_layout.png

   The row macro (795.2 by 327.0 um), from ``make layout-png``.

Open items
----------

Every block, the column macro and the row macro pass DRC, LVS and their
own rows, and the macros pass the LEF check. ``signoff run`` ends in SIGNOFF
OPEN on ``signoff/akasha_column.toml`` and ``signoff/row.toml``, each on
items listed in ``signoff/pending``, which CI prints:

* model_timing_error, the project's own row of 0.03 period on the model's
  comparator rise against the transistors', reads 0.093, 0.104 and 0.129
  period at tt, ss_cold and ff_hot. Three recorded attempts reached 0.105,
  0.095 and 0.159 period on the earlier ramp reference. The
  calibration and zero conversions agree within 0.012 period, and the
  overrange and negative full-scale conversions rise early, from the
  memory's read levels (see doc/design_notes.rst). model_agreement is met
  at every corner.
* The planted fault that leaves one column's first-stage clamp out is not
  caught by the crosstalk row, because the clamp does not carry the
  crosstalk. No fault on the path that does is planted, because that path
  is not proven.
* No layout slip was found that LVS passes and only an extracted row
  catches, so none is planted (see doc/design_notes.rst).
* row_model_agreement, the row model against its own transistor row at tt,
  reads 1.85 LSB against 1. The transistors convert +4 to 12 in three
  columns, where the model's 12.58 rounds to 13, and the model reads every
  negative full scale one code high, as it did when the row read 1.0 on the
  earlier ramp reference (listed in signoff/pending).

Keep in mind:

* The offset sigma (1.71 LSB) meets its row and misses the stretch row of
  1.5 LSB.
* The noise figures and the power split by block were made before the
  converter was drawn, and the noise leaves out the ramp.
* The column macro is 198.8 um wide, 16 um wider than the core, because
  about 22 lines pass beside the comparator and the bias.
* The drawn row's crosstalk is about 0.07 LSB above its schematic's, from a
  path not yet found.
