# akasha-column

akasha-column is one column of an analog compute-in-memory array on SKY130. It
holds four activations and four signed weights as voltages on MIM capacitors,
multiplies each pair in a subthreshold PMOS Gilbert cell, and sums the four
differential currents into two diode-connected NMOS loads. A single-slope
converter turns the load voltage into a signed 5-bit code. A 1 MHz clock gives
one result every 100 cycles, which is 10,000 results per second, from about
1.2 uW of analog power. The technique is the analog arithmetic unit of the
focal-plane processor described in "A Multi-Processing 10 000 frames/s CMOS
Image Sensor for Machine Vision" (Dubois, Ginhac, Paindavoine), Section IV-C.

The same cells also build a row of four columns that share one ramp, one bias
and one conversion control (`row4` with `row_ctrl`), as a bank of the
accelerator uses them. The column is a row of one.

## Block diagram

```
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
```

Every analog block is a hand-written SPICE subcircuit in `cells/`. `core`
holds the eight memory cells (amem for the activations, amem_weight with three
times the storage for the weights), the four multipliers and the loads, and `column`
holds bias, core, ramp, comparator and the kit-cell drivers. The comparator
is a differential-difference comparator: two matched lvt PMOS pairs with their
own tails share one mirror load, the ramp against vref on one pair and outn
against outp on the other, so it trips where V(ramp) - V(vref) =
V(outp) - V(outn). A diode clamps its first stage so that no pair device leaves
saturation after a trip. vref is a replica of the summing load in the bias,
fed by a replica of one multiplier tail. The conversion control is
`rtl/row_ctrl.sv`, with `rtl/column_ctrl.sv` as its one-column wrapper, which
runs inside ngspice through d_cosim and Verilator and reaches the analog
blocks only through kit standard cells.

## Results of the column

All figures come from one run of `signoff run signoff/akasha_column.toml`
(2026-12-23, this tree, SIGNOFF OPEN on one listed item) at the corners tt
(1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, high R and C) and ff_hot (ff,
1.89 V, 70 C, low R and C). Every block (core, bias, ramp, comparator and
drivers) is simulated from its extracted layout, joined by the schematic
`cells/column.spice` without wire loads between the blocks. The drawn
column macro, with those wires, is checked by `signoff/column.toml` below.
The sign-off table marks a column run "on the schematic" only because its
bench buffers rst_n through a kit cell that has no layout. Mismatch rows use
fixed seeds.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Span between full-scale conversions (function_typical) | 22 to 28 codes at tt | 23 | | | extracted blocks |
| Span between full-scale conversions (function_corners) | 18 to 30 codes | 23 | 27 | 20 | extracted blocks |
| Span with mismatch, 5 samples (function_mismatch) | 18 to 30 codes | | 26 to 28 | | extracted blocks |
| Worst kernel error (kernels_typical) | 1.5 LSB at tt | 0.80 | | | extracted blocks |
| Worst kernel error (kernels_corners) | 2.5 LSB | 0.80 | 0.48 | 0.50 | extracted blocks |
| Worst kernel error with mismatch, 5 samples (kernels_mismatch) | 2.5 LSB | | 0.52 to 1.48 | | extracted blocks |
| Output offset sigma, 30 samples (offset_sigma) | 3 LSB | 1.71 | | | extracted blocks |
| Output offset sigma, stretch (missed) | 1.5 LSB | 1.71 | | | extracted blocks |
| Largest two-tone spur (intermod) | -25 dBc | -39.9 | -38.9 | -41.2 | schematic multiplier, extracted summing-line loads |
| Droop over 100 us at 70 C (droop) | 2 mV | 0.009 | 0.004 | 0.041 | schematic memory, extracted read-node loads |
| Analog power at 10,000 results/s (analog_power) | 4 uW | 1.29 | | | extracted blocks |
| Overflow 10% past negative full scale (overrange_negative, own row) | 0 | 0 | 0 | 0 | extracted blocks |
| Ramp fall per down period (ramp_fall, own row) | 0.9 to 1.1 LSB | 0.996 | 0.999 | 0.991 | extracted blocks |
| Sigma of the ramp fall, 30 samples (ramp_fall_mismatch, own row) | 0.03 LSB | 0.023 | | | extracted blocks |
| LSB spread, 30 samples (ramp_lsb_mismatch, own row) | 0.03 | 0.023 | | | extracted blocks |
| Logic power of the routed control, N = 1 (logic_power) | 4 uW | 1.97 | | | routed netlist, gate-level activity |
| Analog plus logic power (power goal) | 4 uW | 3.27 | | | extracted blocks and routed netlist |
| Model against transistors on the kernels (model_agreement) | 1 LSB | 0 | 0 | 0 | model and extracted blocks |
| Model's comparator rise against the transistors' (model_timing_error, own row, missed) | 0.03 period | 0.093 | 0.104 | 0.129 | model and extracted blocks |
| Integral nonlinearity, stretch (model_inl) | 0.75 LSB | 0.18 | 0.25 | 0.27 | model |
| Span of the fitted model (model_span, own row) | 18 to 30 codes | 23 | 27 | 20 | model |
| Failures of the logic testbench (logic_bench) | 0 | 0 | | | RTL and model |
| Unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | | | RTL |
| Routing and DRC violations (flow_violations) | 0 | 0 | | | routed netlist |
| Worst setup slack, slow and fast with 5% derate (setup_slack) | 0 ns | 8.74 | | | routed netlist |
| Worst hold slack, slow and fast with 5% derate (hold_slack) | 0 ns | 0.060 | | | routed netlist |

The hold slack is that of the removal check on the synchronised reset at the
fast corner.

Codes of the conversions in the same run, after the calibration frame:

| Conversion | Sum | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| calibration (trim) | 0 | 0 | 2 | -1 |
| zero | 0 | 0 | 0 | 0 |
| full scale | 4 | 12 | 13 | 10 |
| negative full scale | -4 | -11 | -14 | -10 |
| Sobel partial | -1.7 | -5 | -6 | -4 |
| Laplacian partial | 1.4 | 5 | 5 | 4 |
| steered to 30 degrees | 1.862 | 6 | 6 | 5 |
| overrange | -4.4 | -12 | -15 | -11 |

In the 5 mismatch samples at ss_cold the calibration codes are 0, 4, 0, 2
and 1, and the zero conversion reads 0 in every one of them.

Kernel errors are taken after the specification's two-point correction, from
the zero and positive full-scale conversions of the same run. The model is
fitted at each corner from block decks of the same netlists, and the flow
times its routed netlist at its own slow and fast Liberty corners. The
comparator's rise delay in the column is about 3.7 us. The offset sigma
meets its row and misses the stretch row (not investigated further). The
model's codes equal the transistors' on every conversion at the three
corners but the overrange conversion at tt (-13 against -12). Its comparator
rise is within 0.012 period of theirs on the calibration and zero
conversions, and up to 0.129 period early on the overrange conversion, so
the project's own row of 0.03 period is missed and listed in
`signoff/pending` (see doc/design_notes.rst). What is not met yet is listed
in `signoff/pending`, which CI prints. Runs at the crossings of the ranges
and the power-up run are made with `make crossings` and `make powerup`,
outside CI, and recorded in `doc/crossing_runs.rst`. At all 24 crossings of
tt, ss and ff transistors, 1.71 and 1.89 V, 0 and 70 C and high or low
resistors and capacitors the span is 20 to 27 codes, and no conversion from
-4.4 to +4 overflows. `signoff/column_hot.toml` runs the whole column in CI
at ss and ff, 1.71 V and 70 C with high resistors and capacitors, where the
LSB is smallest against the full scale, and its row column_hot_overflow
holds every conversion from -4 to +4 free of overflow. The power-up run was
made before the converter was drawn.

## Layout

Every analog block is drawn by its own Magic script in `layout/` from the
PDK's device generators and kit cells, and `make layout` builds them all in
one Magic session into `build/layout`, with the column and row macros and
their LEF views. Each block's own configuration checks DRC (KLayout's deck
and Magic's full rules), LVS and extraction, and one row on the block alone
at the three corners, from `signoff run signoff/BLOCK.toml` (2026-12-23,
this tree, SIGNOFF PASS on each). Figures are from the extracted layouts.

| Block | Size (um) | Own row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| core | 182.8 x 151.7 | core_full_scale | 12 to 21 mV | 16.8 | 16.9 | 16.7 |
| bias | 100.0 x 67.4 | bias_ramp_sink | 4.0 to 8.2 nA | 6.42 | 6.39 | 6.47 |
| comparator | 76.0 x 74.9 | comparator_rise_delay | 1.5 to 3.9 us | 2.47 | 3.06 | 2.04 |
| ramp | 168.0 x 34.0 | ramp_fall | 0.9 to 1.1 LSB | 0.990 | 1.001 | 0.984 |
| ramp_row | 264.4 x 44.0 | ramp_row_fall | 0.9 to 1.1 LSB | 0.986 | 0.999 | 0.982 |
| drivers | 19.7 x 5.7 | drivers_column_edge | 0.9 ns | 0.49 | 0.67 | 0.45 |
| drivers_row | 31.2 x 5.7 | drivers_row_edge | 0.9 ns | 0.58 | 0.71 | 0.55 |
| column macro | 198.8 x 265.9 | column_span, column_kernels | 18 to 30 codes, 2.5 LSB | 24, 0.80 | 28, 0.48 | 20, 0.50 |
| row4 macro | 795.2 x 327.0 | row crosstalk | 0.25 LSB | 0.102 | 0.133 | 0.074 |

The comparator's two input pairs form one common-centroid quad of split
devices with dummies, and its tail units are interleaved about the diode.
The ramp's source and copy units and its reference and sink units sit in
two matched rows with dummies, with ramp and vref run between vss lines. The
bias's 16-unit reference array is common-centroid with the units that copy
it, and the ramp's reference is sixteen of the same units in series, in rows
under, among and over the array, so that its ratio to iref holds over
temperature. The drawn comparator's rise delay is about three times its schematic's,
because its first stage carries 14.5 fF of wiring, and the calibration
removes it. The macros' pins are on metal at their edges, with vdd and vss
as rails along both side edges. `build/layout/column.lef` and
`build/layout/row4.lef` are written by Magic, and `macros/column.v` and
`macros/row4.v` are blackboxes with vdd and vss under `USE_POWER_PINS`.

![Column macro](doc/column_layout.png)

The column macro (198.8 by 265.9 um), made by `make layout-png` with KLayout
from the GDS that `make layout` writes: the core on top, the comparator and
the bias under it, and the ramp and the drivers along the bottom edge.

![Row macro](doc/row4_layout.png)

The row macro (795.2 by 327.0 um), made by `make layout-png`: four cores
side by side, each comparator under its own core, and the bias, the row's
ramp and its drivers along the bottom, with ramp and vref rising at the
centre.

## Row of four columns

`row4` holds one bias, four drawn cores, four comparators, one ramp
(`ramp_row`) and one driver set (`drivers_row`). `row_ctrl` with N = 4 runs
one phase sequencer and one set of gate drives, and gives each column its
own cmp synchroniser, count, code, overflow and trim. Every column is
calibrated on its own and converts against the one ramp, whose depth is
common and whose reset waits for the window of the largest trim.

```
a_in*_0, w_in*_0 --> core 0 --> outp_0, outn_0 --> comparator 0 --> cmp_0 --+
a_in*_1, w_in*_1 --> core 1 --> outp_1, outn_1 --> comparator 1 --> cmp_1 --+
a_in*_2, w_in*_2 --> core 2 --> outp_2, outn_2 --> comparator 2 --> cmp_2 --+
a_in*_3, w_in*_3 --> core 3 --> outp_3, outn_3 --> comparator 3 --> cmp_3 --+
                                                     ^    ^                  |
iref --> bias --> vref, vcm_a, vcm_w, bias lines ----+    +--- ramp_row      |
clk, rst_n --> row_ctrl, N = 4 --> drivers_row --> every core and the ramp   |
                              <---------------------------------------------+
                              --> code_k[4:0], overflow_k, trim_k[4:0], valid, load
```

The ramp carries four comparator gates, so `ramp_row` has twice the column's
ramp current (two source units, four sink units) and a 3.6 pF capacitor, which
gives the column's LSB. The memory lines carry four cores' gates, so
`drivers_row` drives them with buf_4 and inv_4 cells.

All figures come from one run of `signoff run signoff/row.toml` (2026-12-23,
this tree, SIGNOFF OPEN on two listed items) on the row bench, `benches/row.sp`,
with every block simulated from its extracted layout, joined by the
schematic `cells/row4.spice` without wire loads between the blocks. The
drawn row macro, with those wires, is checked by `signoff/row4.toml`. After
the three waiting frames and the calibration frame, five frames rotate zero,
both full scales and the kernels through the columns. Column 0 holds zero in
frames 1 and 2 while the other three sit at positive and then at negative
full scale.

| Frame | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| 1 | zero | full | full | full |
| 2 | zero | negfull | negfull | negfull |
| 3 | full | zero | steered | zero |
| 4 | negfull | laplacian | zero | sobel |
| 5 | sobel | steered | laplacian | steered |

| Row | Limit | tt | ss_cold | ff_hot | ss_cold, 3 samples |
|---|---|---|---|---|---|
| Span of every column (row_span_low, row_span_high) | 18 to 30 codes | 24 to 25 | 27 to 28 | 21 to 22 | 25 to 28 |
| Worst kernel error of any column (row_kernels_typical, row_kernels_corners) | 1.5 LSB at tt, 2.5 LSB | 0.80 | 0.55 | 0.75 | 1.80 |
| Largest calibrated zero code (row_zero) | 1 code | 0 | 1 | 0 | 1 |
| Conversions with overflow (row_overflow) | 0 | 0 | 0 | 0 | 0 |
| Crosstalk (row_crosstalk) | 0.25 LSB | 0.100 | 0.131 | 0.088 | 0.083 to 0.097 |
| Model against its own transistor row (row_model_agreement, missed) | 1 LSB at tt | 1.85 | | | |
| Analog power a column (row_analog_power) | 2 uW | 0.91 | | | |
| Logic power a column, routed N = 4 (row_logic_power) | 2 uW | 0.85 | | | |
| Power a column (goal) | 2 uW | 1.76 | | | |
| Routing and DRC violations, N = 4 (row_flow_violations) | 0 | 0 | | | |
| Worst setup and hold slack, N = 4 (row_setup_slack, row_hold_slack) | 0 ns | 7.78, 0.063 | | | |

| Column | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| span at tt, ss_cold, ff_hot (codes) | 25, 28, 22 | 24, 27, 21 | 24, 27, 21 | 24, 27, 21 |
| kernel error at tt, ss_cold, ff_hot (LSB) | 0.53, 0.05, 0.33 | 0.80, 0.55, 0.50 | 0.80, 0.45, 0.50 | 0.41, 0.48, 0.75 |
| trim at tt, ss_cold, ff_hot | -1, 1, -2 | -1, 1, -2 | -1, 1, -2 | -1, 1, -2 |
| zero code at tt, ss_cold, ff_hot | 0, 1, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| overflows | 0 | 0 | 0 | 0 |

Crosstalk is the move of column 0's comparator rise between frames 1 and 2,
in clock periods, read from the comparator's output waveform. On the drawn
converter it is about five times the schematic's (0.019 LSB at tt). It
follows the other columns' comparators, whose state at the ramp's release
and whose edges move the ramp against vref by 0.15 to 0.38 mV in the row
run at tt. Runs with the extraction edited rule out the comparator's wiring
to the ramp and the decoupling of vref, and the ramp pair at twice its
width raises it to 0.140 LSB (doc/design_notes.rst). With mismatch, the
trims of the three samples are 0, 0, 0, -3; 1, 3, 0, -5; and -3, 5, -3, 2,
and three zero conversions of the second sample read 1. The analog power a
column is the row bench's supply power over five frames divided by four
(0.74 uW at ss_cold and 1.31 uW at ff_hot), and the logic power a column is
the routed row control's 3.38 uW at tt divided by four.

The row model's bench runs its own transistor row at tt and reads 1.85 LSB
against 1, listed in `signoff/pending`. In frame 1 the transistors convert
+4 in columns 1 to 3 to 12, where the model's 12.58 rounds to 13, so their
two-point correction maps the model's negative full scale (-11) 1.85 codes
from the transistors' (-12). The model reads every negative full scale one
code high and column 0's zero one code low in frame 2, as it did when the
row read 1.0, and it leaves out the crosstalk that makes three full scales
rise together earlier than one alone.

The planted fault that leaves one column's first-stage clamp out moves the
crosstalk figure to 0.063 LSB, not past its limit, and stands in
`signoff/pending`. The clamp stays because it cuts the comparator's
recovery after a trip from 5.3 to 3.6 us at tt, for 0.6 us more rise delay
that the calibration removes (hand runs on the drawn block, see
doc/design_notes.rst).

## Getting started

You need the SKY130 PDK under `PDK_ROOT` (sky130A), ngspice 45 with d_cosim,
Verilator, Icarus Verilog 12 or later, Yosys and the OpenROAD flow scripts
under `FLOW_HOME`, Magic, Netgen, KLayout (and its Python module for the
layout picture), GNU make, Python 3 with numpy, pytest and matplotlib, and the sign-off
tool `signoff`, which judges every row of the specification. Only a run whose
last line reads SIGNOFF PASS is signed off. A run that ends with SIGNOFF OPEN
has failed only on items listed in `signoff/pending`.

Run the whole column at typical and print its codes, and the row of four:

```
make column
make row
```

Run every test, pytest and then `signoff run` on each configuration in
`signoff/`, each into its own log in `build/logs`, which is printed when all
have finished. `akasha_column.toml` (the whole column), `row.toml` (the row
of four) and `row4.toml` (the drawn row macro) run side by side with four
cores each. The drawn blocks' own configurations (`core.toml`, `bias.toml`,
`comparator.toml`, `ramp.toml`, `drivers.toml`), the column macro's
(`column.toml`) and the hot crossings' (`column_hot.toml`) follow each
other on one more core.

```
make test
```

`.ci/run` installs the Python packages and calls `make test`. The user guide
of the column is `doc/datasheet.rst`.

Other targets, none of them run by CI:

| Target | What it runs |
|---|---|
| `make model` | the model bench at tt: block fits, model run, transistor column, agreement |
| `make logic` | the testbenches of the conversion control in Icarus, N = 1 and N = 4 |
| `make flow` | the stock OpenROAD flow of the conversion control at N = 1, with its slack, violations and power (`python3 -m akasha.flow --columns 4` for the row) |
| `make image` | the 16 by 16 edge image through the row model fitted at tt, four partial sums a frame |
| `make noise` | the noise estimate of the core and the comparator from `.noise` |
| `make plots` | the datasheet's plots in doc/ from their own runs |
| `make crossings`, `make powerup` | the crossing and power-up runs of doc/crossing_runs.rst |
| `make layout`, `make layout-png` | every drawn block and the column and row macros with their LEF views, and the pictures of the core and the macros |

## Conversion timing

One frame is 100 clock periods. The active memory set is read and converted
while the idle set is written, and the sets swap at the start of every frame.
The timing is the same for a column and for every column of a row.

| Phase | Action |
|---|---|
| 0 | pre closed, read gates open, the sets swap roles |
| 1 | pre open, read gates still open |
| 2 to 98 | read gates of the active set closed |
| 0 to 9, and 93 to 99 | ramp held at vref |
| 10 to 35 | ramp sinks a copy of its current and falls 26 LSB |
| 49 to 80, plus each column's trim | count window, 32 periods |
| 95 | code and overflow of every column updated, valid high for one period |
| 61 to 95 | write gates of the idle set closed, load high |
| 99 | read gates open before the next precharge |

A code is the number of periods from the window's start to the first
synchronised low-to-high transition of the comparator, minus 16. With no such
transition the code is -16 if the comparator is still high at the end of the
window and +15 if it is low, both with overflow set. Each column holds its
result from its own detection until phase 95, which follows the latest
window (trim +12) and its synchroniser, so every column publishes at once.
The ramp keeps rising until that latest window has closed, and is reset in
phase 93.

The ramp falls 10 LSB further than half a full scale, so that a column whose
zero sits as low as trim -7 still converts -16, and the comparator, which
falls 2.2 to 3.0 us after the ramp passes below its trip point on the drawn
converter (the model bench's fits), has fallen before the window opens.

### Reset and calibration

rst_n may be asserted and released at any time. It clears every register at
once, and its release passes through two registers on clk, so the first
phase never splits. Phase 0 of the first frame starts at the second rising
clock edge after the release. The control then runs three ordinary frames
with valid low, which give the ramp's nA mirrors time to settle, so a
power-on reset that releases as soon as vdd is valid needs no hold time
(`make powerup`, recorded in `doc/crossing_runs.rst`).

The fourth frame after a release is the calibration frame. Its read gates
stay open and pre stays closed, so every read node sits at its common mode
and each multiplier sees exactly zero. The frame converts as usual, shows
each column's code and overflow with valid low, and stores each code,
saturated to -12 and +12, as that column's trim. Every later frame opens each
column's count window trim periods later, so its code moves by exactly -trim
and the zero conversion reads 0 within one code. The idle set is written as
usual in the waiting and calibration frames, and the first valid result is
the conversion of the set written in the calibration frame. Recalibrate by
asserting rst_n.

## Ports of row_ctrl and column_ctrl

`column_ctrl` is `row_ctrl` with N = 1, with the same ports for one column
(cmp, code[4:0], overflow and trim[4:0]).

| Port | Direction | Description |
|---|---|---|
| clk | input | 1 MHz conversion clock |
| rst_n | input | reset, active low, asserted at any time, released through two registers |
| cmp[N-1:0] | input | comparator outputs, each synchronised inside |
| wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn | output | gate controls, to the kit-cell drivers |
| code[5N-1:0] | output | column k's result in bits 5k+4 to 5k, two's complement, held until the next one |
| valid | output | high for one period in phase 95 when every code is updated, low before the first converted frame |
| overflow[N-1:0] | output | no transition in the column's window (code -16 or +15) |
| load | output | the idle set is open for writing |
| trim[5N-1:0] | output | each column's count-window shift from the last calibration frame, two's complement |

The per-column registers (count, trip flag, code, overflow, trim) are clocked
through the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) only in
their own phases, and the sequencer and synchronisers run on the free clock.
The routed control at N = 1 has 42 registers and takes 1.97 uW at tt, and at
N = 4 it has 102 registers (68 of them gated) and takes 3.38 uW (`make flow`
and `python3 -m akasha.flow --columns 4`).

## Ports of column

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | input | 100 nA reference current into the pin |
| a_in0 to a_in3 | analog input | activations, vcm_a plus or minus 50 mV |
| w_in0 to w_in3 | analog input | weights, vcm_w plus or minus 50 mV |
| vcm_a, vcm_w | analog output | common modes for the writer, drawing no current |
| wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn | input | controls from column_ctrl, through the kit-cell drivers |
| cmp | output | comparator output to column_ctrl |

## Ports of row4

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | input | 100 nA reference current into the pin |
| a_in0_k to a_in3_k | analog input | activations of column k (k = 0 to 3), vcm_a plus or minus 50 mV |
| w_in0_k to w_in3_k | analog input | weights of column k, vcm_w plus or minus 50 mV |
| vcm_a, vcm_w | analog output | common modes for the writer, drawing no current |
| wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn | input | controls from row_ctrl, through the row's drivers |
| cmp_0 to cmp_3 | output | comparator outputs to row_ctrl |

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the column and row of four that hold them |
| rtl | conversion control (row_ctrl and its one-column wrapper column_ctrl), the d_cosim wrappers and bridges |
| model | real-number SystemVerilog model of a row of N columns on one ramp (the column is N = 1), and its runs |
| macros | Verilog blackboxes of the column and row macros, with their supply pins under USE_POWER_PINS |
| benches | ngspice decks of the specification's rows and of the row, the generated operand stimuli, the model's block decks (benches/model) and the Icarus testbenches of the conversion control (benches/logic) |
| flow | configuration, constraints and post-tree script of the routed flow |
| akasha | measurement code: raw-file reader, column and row code decoders, two-tone spectrum, operand tables, model fits and bench, image run, logic and flow benches, plots |
| layout | Magic scripts that draw each block from the PDK's device generators and kit cells, assemble the column and row macros and write their LEF views, and the picture script |
| tests | pytest cases, in tests/cases the inputs of the raw-file cases, which each test session writes into build/test_cases, and in tests/faults the planted faults |
| signoff | sign-off configurations, the locked limits and the pending list, in signoff/parts the blocks and bench that the column's configurations share, and in signoff/crossings the configurations of runs outside CI |
| doc | datasheet, design review table, design notes, crossing and power-up runs, plots |

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project,
and the check named below must fail on that copy.

| Fault | Patch | Caught by |
|---|---|---|
| One of the ramp's two sink units deleted, in the schematic and the layout | tests/faults/ramp_sink_unit_dropped.patch | ramp_fall in signoff/akasha_column.toml (fall of about 0.5 LSB a period), with LVS still matching |
| An activation gate of one multiplier drawn onto a_ref | tests/faults/gilbert_gate_on_a_ref.patch | LVS in signoff/core.toml |
| One of the ramp's two reference diode units deleted, in the schematic and the layout | tests/faults/ramp_reference_unit_dropped.patch | model_span in signoff/akasha_column.toml, from the model bench without its transistor column (the fitted model's span halves, while ramp_fall still reads about 1 LSB) |
| The first stage of the cmp synchroniser removed | tests/faults/synchroniser_stage_dropped.patch | logic_bench in signoff/akasha_column.toml (20 cases fail) |
| A count clock gate's enable missing the last detect phase | tests/faults/count_gate_phase_dropped.patch | logic_bench in signoff/akasha_column.toml (16 cases fail) |
| Column 1's first-stage clamp left out in the row | tests/faults/row_clamp_dropped.patch | not caught: row_crosstalk_typical in signoff/row.toml reads 0.063 LSB against 0.25, listed in signoff/pending |
| The comparator mirror's stage1 tap drawn on XMlb's source strip | tests/faults/comparator_mirror_tap_on_source.patch | LVS in signoff/comparator.toml |
