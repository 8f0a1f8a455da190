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
holds the eight memory cells, the four multipliers and the loads, and `column`
holds bias, core, ramp, comparator and the kit-cell drivers. The conversion
control is `rtl/column_ctrl.sv`, which runs inside ngspice through d_cosim and
Verilator, and reaches the analog blocks only through kit standard cells.

## Results

All figures come from one run of `signoff run signoff/akasha_column.toml` on
the schematic (no layout is drawn yet), at the corners tt (1.8 V, 27 C),
ss_cold (ss, 1.71 V, 0 C, high R and C) and ff_hot (ff, 1.89 V, 70 C, low R
and C).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Span between full-scale conversions (function_typical) | 22 to 28 codes at tt | 23 | | | met, schematic |
| Span between full-scale conversions (function_corners) | 18 to 30 codes | 23 | 28 | 19 | met, schematic |
| Worst kernel error (kernels_typical) | 1.5 LSB at tt | 0.33 | | | met, schematic |
| Worst kernel error (kernels_corners) | 2.5 LSB, extracted core | 0.33 | 0.48 | 1.18 | met on the schematic, core not drawn |
| Output offset sigma, 30 samples (offset_sigma) | 3 LSB | 1.55 | | | met, schematic |
| Output offset sigma, stretch | 1.5 LSB | 1.55 | | | missed, schematic |
| Largest two-tone spur (intermod) | -25 dBc | -41.4 to -39.2 over the corners | | | met, schematic |
| Droop over 100 us at 70 C (droop) | 2 mV | 0.024 to 0.081 over the corners | | | met, schematic |
| Analog power at 10,000 results/s (analog_power) | 4 uW | 0.99 | | | met, schematic |
| Logic power, model agreement, logic bench, flow | see the specification | | | | not built yet |

Codes of the six conversions in the same run:

| Conversion | Sum | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| zero | 0 | 0 | 0 | 0 |
| full scale | 4 | 11 | 14 | 9 |
| negative full scale | -4 | -12 | -14 | -10 |
| Sobel partial | -1.7 | -5 | -6 | -5 |
| Laplacian partial | 1.4 | 4 | 5 | 3 |
| steered to 30 degrees | 1.862 | 5 | 7 | 4 |

Kernel errors are taken after the specification's two-point correction, from
the zero and positive full-scale conversions of the same run. What is not met
or not built yet is listed in `signoff/pending`, which CI prints. Runs at the
crossings of the ranges (fast and hot at 1.71 V, passives against transistors)
are made with `make crossings` and recorded in `doc/crossing_runs.rst`.

## Getting started

You need the SKY130 PDK under `PDK_ROOT` (sky130A), ngspice 45 with d_cosim,
Verilator, GNU make, Python 3 with numpy and pytest, and the sign-off tool
`signoff`, which judges every row of the specification. Only a run whose last
line reads SIGNOFF PASS is signed off. Until every part is built, a run ends
with SIGNOFF OPEN, which means that everything that failed is on the pending
list.

Run the whole column at typical and print its codes:

```
make column
```

Run every test, pytest and then `signoff run` on each configuration in
`signoff/`:

```
make test
```

`.ci/run` installs the Python packages and calls `make test`.

## Conversion timing

One frame is 100 clock periods. The active memory set is read and converted
while the idle set is written, and the sets swap at the start of every frame.

| Phase | Action |
|---|---|
| 0 | pre closed, read gates open, the sets swap roles |
| 1 | pre open, read gates still open |
| 2 to 98 | read gates of the active set closed |
| 0 to 9, 61 to 99 | ramp held at outn |
| 10 to 25 | ramp sinks a copy of twice its current and falls 16 LSB |
| 29 to 60 | count window, 32 periods |
| 63 | code, overflow and valid updated, valid high for one period |
| 61 to 95 | write gates of the idle set closed, load high |
| 99 | read gates open before the next precharge |

A code is the number of periods from the window's start to the first
synchronised low-to-high transition of the comparator, minus 16. With no such
transition the code is -16 if the comparator is still high at the end of the
window and +15 if it is low, both with overflow set.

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
| benches | ngspice decks of the specification's rows, and the generated operand stimulus |
| akasha | measurement code: raw-file reader, code decoder, two-tone spectrum, operand table |
| tests | pytest cases, and in tests/cases the inputs of the raw-file cases, which each test session writes into build/test_cases |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes and crossing runs |
