# akasha-column

akasha-column is one column of an analog compute-in-memory array on SKY130. It
holds four activations and four signed weights as voltages on MIM capacitors,
multiplies each pair in a subthreshold PMOS Gilbert cell, and sums the four
differential currents into two diode-connected NMOS loads. A single-slope
converter turns the load voltage into a signed 5-bit code. A 1 MHz clock gives
one result every 100 cycles, which is 10,000 results per second, from about
1 uW of analog power. The technique is the analog arithmetic unit of the
focal-plane processor described in "A Multi-Processing 10 000 frames/s CMOS
Image Sensor for Machine Vision" (Dubois, Ginhac, Paindavoine), Section IV-C.

## Block diagram

```
a_in[3:0] --> amem x4 --> a[3:0] --+
w_in[3:0] --> amem x4 --> w[3:0] --+--> gilbert x4 --> outp, outn --> load
                                   |                     |      |
iref --> bias --> vbp, vbc, vcm_a, vcm_w                 |      +--> ramp reset level
              --> icmp, iramp                            v      |
                                      comparator (ramp vs outp) <-- ramp (MIM, iramp)
                                           | cmp
clk, rst_n --> column_ctrl (SystemVerilog) +--> drivers --> write, read, precharge, reset, down
                                           +--> code[4:0], valid, overflow, load
```

Every analog block is a hand-written SPICE subcircuit in `cells/`. `core`
holds the eight memory cells (amem for the activations, amem_weight with three
times the storage for the weights), the four multipliers and the loads, and `column`
holds bias, core, ramp, comparator and the kit-cell drivers. The conversion
control is `rtl/column_ctrl.sv`, which runs inside ngspice through d_cosim and
Verilator, and reaches the analog blocks only through kit standard cells.

## Results

All figures come from one run of `signoff run signoff/akasha_column.toml`
(2026-12-22, this tree, SIGNOFF PASS) at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V,
0 C, high R and C) and ff_hot (ff, 1.89 V, 70 C, low R and C). The core
(memories, multipliers and loads) is simulated from its extracted layout in
every bench that holds it. Bias, ramp, comparator and drivers are schematic,
because they are not drawn. Mismatch rows use fixed seeds.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Span between full-scale conversions (function_typical) | 22 to 28 codes at tt | 24 | | | extracted core |
| Span between full-scale conversions (function_corners) | 18 to 30 codes | 24 | 24 | 23 | extracted core |
| Span with mismatch, 5 samples (function_mismatch) | 18 to 30 codes | | 24 to 25 | | extracted core |
| Worst kernel error (kernels_typical) | 1.5 LSB at tt | 0.41 | | | extracted core |
| Worst kernel error (kernels_corners) | 2.5 LSB | 0.41 | 0.41 | 0.33 | extracted core |
| Worst kernel error with mismatch, 5 samples (kernels_mismatch) | 2.5 LSB | | 0.41 to 1.41 | | extracted core |
| Output offset sigma, 30 samples (offset_sigma) | 3 LSB | 1.22 | | | extracted core |
| Output offset sigma, stretch | 1.5 LSB | 1.22 | | | extracted core |
| Largest two-tone spur (intermod) | -25 dBc | -39.9 | -38.9 | -41.2 | schematic, extracted summing-line loads |
| Droop over 100 us at 70 C (droop) | 2 mV | 0.010 | 0.004 | 0.042 | schematic, extracted read-node loads |
| Analog power at 10,000 results/s (analog_power) | 4 uW | 1.00 | | | extracted core |
| Overflow 10% past negative full scale (overrange_negative, own row) | 0 | 0 | 0 | 0 | extracted core |
| Ramp fall per down period (ramp_fall, own row) | 0.9 to 1.1 LSB | 0.992 | 1.000 | 0.989 | schematic |
| Sigma of the ramp fall, 30 samples (ramp_fall_mismatch, own row) | 0.03 LSB | 0.020 | | | schematic |
| LSB spread, 30 samples (ramp_lsb_mismatch, own row) | 0.03 | 0.020 | | | schematic |
| Logic power of the routed control (logic_power) | 4 uW | 2.54 | | | routed netlist, gate-level activity |
| Analog plus logic power (power goal) | 4 uW | 3.54 | | | extracted core and routed netlist |
| Model against transistors on the kernels (model_agreement) | 1 LSB | 0 | 0 | 0 | model and extracted core |
| Integral nonlinearity, stretch (model_inl) | 0.75 LSB | 0.25 | 0.34 | 0.18 | model |
| Span of the fitted model (model_span, own row) | 18 to 30 codes | 24 | 24 | 23 | model |
| Failures of the logic testbench (logic_bench) | 0 | 0 | | | RTL and model |
| Unknown outputs after reset in Icarus (logic_reset) | 0 | 0 | | | RTL |
| Routing and DRC violations (flow_violations) | 0 | 0 | | | routed netlist |
| Worst setup slack, slow and fast with 5% derate (setup_slack) | 0 ns | 8.64 | | | routed netlist |
| Worst hold slack, slow and fast with 5% derate (hold_slack) | 0 ns | 0.180 | | | routed netlist |

`signoff run signoff/core.toml` checks the drawn core on its own: zero DRC
errors in KLayout's deck and Magic's full rules, an LVS match, and its full
scale (core_full_scale, 12 to 21 mV) of 16.8, 16.9 and 16.7 mV at tt, ss_cold
and ff_hot on the extracted netlist.

Codes of the conversions in the same run, after the calibration frame:

| Conversion | Sum | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| calibration (trim) | 0 | -2 | -1 | -2 |
| zero | 0 | 0 | 0 | 0 |
| full scale | 4 | 12 | 12 | 11 |
| negative full scale | -4 | -12 | -12 | -12 |
| Sobel partial | -1.7 | -5 | -5 | -5 |
| Laplacian partial | 1.4 | 4 | 4 | 4 |
| steered to 30 degrees | 1.862 | 6 | 6 | 5 |
| overrange | -4.4 | -13 | -14 | -13 |

In the 5 mismatch samples at ss_cold the calibration codes are 0, -1, -3, -1
and -2, and the zero conversion reads 0 in every one of them.

Kernel errors are taken after the specification's two-point correction, from
the zero and positive full-scale conversions of the same run. The model is
fitted at each corner from block decks of the same netlists, and the flow
times its routed netlist at its own slow and fast Liberty corners. What is
not met yet is listed in `signoff/pending`, which CI prints. Runs at the
crossings of the ranges and the power-up run are made with `make crossings`
and `make powerup`, outside CI, and recorded in `doc/crossing_runs.rst`.

![Core layout](doc/core_layout.png)

The drawn core (182.8 by 151.7 um), made by `make layout-png` with KLayout from
the GDS that `make layout` writes. The memories sit in mirrored pairs above
their multipliers, and the common-centroid load pair sits below, on the
core's axis of symmetry.

## Getting started

You need the SKY130 PDK under `PDK_ROOT` (sky130A), ngspice 45 with d_cosim,
Verilator, Icarus Verilog 12 or later, Yosys and the OpenROAD flow scripts
under `FLOW_HOME`, Magic, Netgen, KLayout (and its Python module for the
layout picture), GNU make, Python 3 with numpy and pytest, and the sign-off
tool `signoff`, which judges every row of the specification. Only a run whose
last line reads SIGNOFF PASS is signed off. A run that ends with SIGNOFF OPEN
has failed only on items listed in `signoff/pending`.

Run the whole column at typical and print its codes:

```
make column
```

Run every test, pytest and then `signoff run` on each configuration in
`signoff/` (`akasha_column.toml` for the whole column, `core.toml` for the
drawn core):

```
make test
```

`.ci/run` installs the Python packages and calls `make test`. The user guide
of the column is `doc/datasheet.rst`.

Other targets, none of them run by CI:

| Target | What it runs |
|---|---|
| `make model` | the model bench at tt: block fits, model run, transistor column, agreement |
| `make logic` | the testbenches of the conversion control in Icarus |
| `make flow` | the stock OpenROAD flow of the conversion control, with its slack, violations and power |
| `make image` | the 16 by 16 edge image through the model fitted at tt |
| `make noise` | the noise estimate of the core and the comparator from `.noise` |
| `make plots` | the datasheet's plots in doc/ from their own runs (needs matplotlib) |
| `make crossings`, `make powerup` | the crossing and power-up runs of doc/crossing_runs.rst |
| `make layout`, `make layout-png` | the core's layout and its picture |

## Conversion timing

One frame is 100 clock periods. The active memory set is read and converted
while the idle set is written, and the sets swap at the start of every frame.

| Phase | Action |
|---|---|
| 0 | pre closed, read gates open, the sets swap roles |
| 1 | pre open, read gates still open |
| 2 to 98 | read gates of the active set closed |
| 0 to 9, and after the count window to 99 | ramp held at outn |
| 10 to 35 | ramp sinks a copy of twice its current and falls 26 LSB |
| 49 to 80, plus trim | count window, 32 periods |
| 83, plus trim | code, overflow and valid updated, valid high for one period |
| 61 to 95 | write gates of the idle set closed, load high |
| 99 | read gates open before the next precharge |

A code is the number of periods from the window's start to the first
synchronised low-to-high transition of the comparator, minus 16. With no such
transition the code is -16 if the comparator is still high at the end of the
window and +15 if it is low, both with overflow set.

The ramp falls 10 LSB further than half a full scale, so that a column whose
zero sits as low as trim -9 still converts -16, and the comparator, which
falls about 3 us after the ramp passes below the summing load, has fallen
before the window opens.

### Calibration frame

The first frame after every reset is a calibration frame. Its read gates stay
open and pre stays closed, so every read node sits at its common mode and each
multiplier sees exactly zero. The frame converts as usual, shows its code and
overflow with valid low, and stores the code, saturated to -12 and +12, as
trim. Every later frame opens its count window and publishes its result trim
periods later, so its code moves by exactly -trim and the zero conversion
reads 0 within one code. The idle set is written as usual in the calibration
frame. Recalibrate by asserting rst_n. After power-up, hold rst_n low for at
least 250 us after vdd and iref are valid, because the ramp's mirrors settle
slowly (at ss_cold a calibration lands within one code of its settled value
after 171 us, see `doc/crossing_runs.rst`).

## Ports of column_ctrl

| Port | Direction | Description |
|---|---|---|
| clk | input | 1 MHz conversion clock |
| rst_n | input | asynchronous reset, active low, starts a calibration frame |
| cmp | input | comparator output, synchronised inside |
| wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn | output | gate controls, to the kit-cell drivers |
| code[4:0] | output | result, two's complement, held until the next one |
| valid | output | high for one period when code is updated, low in the calibration frame |
| overflow | output | no transition in the window (code -16 or +15) |
| load | output | the idle set is open for writing |
| trim[4:0] | output | count-window shift from the last calibration frame, two's complement |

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

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| rtl | conversion control, its d_cosim wrapper and bridges |
| model | real-number SystemVerilog model of the column's analog blocks, and its run |
| benches | ngspice decks of the specification's rows, the generated operand stimulus, the model's block decks (benches/model) and the Icarus testbenches of the conversion control (benches/logic) |
| flow | configuration, constraints and post-tree script of the routed flow |
| akasha | measurement code: raw-file reader, code decoder, two-tone spectrum, operand table, model fits and bench, image run, logic and flow benches, plots |
| layout | Magic scripts that draw the core from the PDK's device generators, and the picture script |
| tests | pytest cases, in tests/cases the inputs of the raw-file cases, which each test session writes into build/test_cases, and in tests/faults the planted faults |
| signoff | sign-off configurations, the locked limits and the pending list, and in signoff/crossings the configurations of runs outside CI |
| doc | datasheet, design review table, design notes, crossing and power-up runs, plots |

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project,
and the check named below must fail on that copy.

| Fault | Patch | Caught by |
|---|---|---|
| One of the ramp's two sink units deleted | tests/faults/ramp_sink_unit_dropped.patch | ramp_fall in signoff/akasha_column.toml (fall of 0.49 to 0.50 LSB a period) |
| An activation gate of one multiplier drawn onto a_ref | tests/faults/gilbert_gate_on_a_ref.patch | LVS in signoff/core.toml |
| One of the ramp's two reference diode units deleted | tests/faults/ramp_reference_unit_dropped.patch | model_span in signoff/akasha_column.toml (the fitted model's span halves to 12 codes at tt, while ramp_fall still reads about 1 LSB) |
| The first stage of the cmp synchroniser removed | tests/faults/synchroniser_stage_dropped.patch | logic_bench in signoff/akasha_column.toml (every case fails, each calibration code reads one low) |
