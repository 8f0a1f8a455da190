Design notes
============

Each entry is a failure met while the column was designed, with its cause and
the fix now in the sources. Figures are from schematic runs of ngspice with the
SKY130 models, at the corner named.

Common-mode levels pulled to ground at ss and 0 C
-------------------------------------------------

The first bias cell hung an lvt diode below the pfet_01v8 diode that sets
vcm_w, with its well on vdd. At ss, 1.71 V and 0 C the body effect raised the
diode's drop to 0.73 V, and vcm_a fell to 0.02 V, so an operand 50 mV below it
would have been negative. The lvt diode now sits in its own well tied to its
source, and is wider (2/2). In the column bench vcm_a is now 0.15 V at
ss_cold and 0.42 V at tt. At 70 C the droop bench gives 0.58 V at tt and
0.75 V at ff_hot.

Precharge kick on the common modes
----------------------------------

The precharge gates dump the charge of every read node into vcm_a and vcm_w at
the start of a frame. With 12 nA in the common-mode diodes the kick took about
20 us to settle, which is most of the settle and count phases, and it moved
a_ref against the stored operands. The diode stack now carries 40 nA. In the
column bench at ss_cold the kick of a full-scale frame is then within 0.2 mV
of the settled vcm_a when the count window opens.

Operating point above the supply in the column bench
----------------------------------------------------

A writer made of a controlled source that follows vcm_a closes a loop through
the write, read and precharge gates. ngspice found an operating point with
every node near 2.5 V, where the PMOS halves of the gates conduct. The bench's
writer now starts at 0 V and follows the common mode only after 1 us, as a
writer does at power-up.

Ramp fall and rise from different mirrors
-----------------------------------------

The first ramp made its source from two series units and its sink from one,
and fell 10% faster than it rose, which moved zero by 1.5 codes. The source is
now one unit and the sink two parallel units of the same copy. The mid-phase
fall and rise rates then agree within 0.3% at tt.

Ramp start moved by the ramp's own current
------------------------------------------

The ramp's source current flowed into the reference load while the reset gate
held the ramp at outn, so the ramp started nUT times 2.9 nA over I(outn) above
the true outn. That is 0.8 mV for negative full scale and 1.7 mV for positive
full scale, so the positive half of the transfer curve was compressed and the
negative half stretched. At ss_cold the two halves differed by 3 codes and the
Sobel conversion was 1.9 LSB off. The source is now steered to ground while
the reset gate is closed.

Zero conversion off centre
--------------------------

The comparator trips 1.2 to 1.6 us after the ramp passes the summing load, and
the reset and steering gates step the ramp down by about 1.5 mV as they open.
With the window opening as the ramp turned, the zero conversion read code +2.
Making the two sink units 9% longer than the reference diode centred it at tt,
but the ratio of the two lengths moved with the corner, so the ramp fell 15.1
LSB at tt, 16.4 at ss_cold and 14.3 at ff_hot. The sink units are now exact
copies of the diode, and the count window opens three periods after the ramp
turns (phases 29 to 60), which puts the zero conversion at code 0 at all three
corners.

Power-up state read as the first operands
-----------------------------------------

The memory capacitors start wherever the operating point leaves them, near
0.9 V. The first frame read them onto the activation gates, and the next
precharge dumped that charge into vcm_a, which was still 50 mV high in the
following frame at ss_cold. The column bench now writes zero in frame 0 and
converts its six sets in frames 2 to 7, as a host discards the first frames
after power-up.

Codes near negative full scale lost to the comparator's fall time
-----------------------------------------------------------------

The comparator falls about 3 us after the ramp passes below the summing load,
and rises 1.2 to 1.6 us after it passes above it. With a trip accepted only
when cmp was low as the window opened, a conversion below about code -12 at
ss_cold came back as -16 with overflow. The control now accepts the first
synchronised low-to-high transition inside the window whatever cmp did before,
and decides between -16 and +15 from the level of cmp at the end of the window
when there is none. The negative full-scale conversion at ss_cold now reads
-14 without overflow.

Offset sweep too slow with mismatch
-----------------------------------

A dc sweep of the comparator's input restarts gmin stepping at every point once
the mismatch models are on, so a 0.05 mV sweep of one sample took two minutes.
The offset bench finds the trip point by bisection with single operating
points, 18 steps, which takes a few seconds a sample.

Output offset over budget
-------------------------

With 20 um2 load devices and 4 um2 activation pairs the core alone had an
output offset sigma of 2.4 mV over 30 samples. The loads are now 10/8 and the
activation pairs 4/4, which gives 1.2 mV.

Comparator slow and offset-limited
----------------------------------

A 27 um2 lvt input pair gave a comparator offset sigma of 3.1 mV over 40
samples, because the lvt threshold mismatch coefficient is about 11 mV um. The
pair is now 15/15 (225 um2 a device), which gives 1.7 mV. With a standard-
threshold second stage and the pair's wells on the tail, the comparator
tripped 4.5 us after the crossing. A small lvt second-stage device and wells
on vdd bring that to 1.3 to 2.1 us over the corners, which is what 70 nA of
tail current can move on the first stage's output node.

Offset bench loaded the comparator's bias twice
-----------------------------------------------

The first offset bench measured the LSB on a second ramp cell loaded by a
second comparator, and both comparators hung on the one icmp pin, so each ran
at half its current. The bench now uses one ramp and one comparator. The
ramp's reset level is moved about outn for the trip point and then released
for the LSB of the same sample.

Zero code spread by mismatch
----------------------------

With mismatch the first cut's zero conversion spread from -7 to +5 over 8
samples at tt and from -8 to +6 at ss_cold (whole column, schematic), and
about half of the samples clipped a full-scale conversion. The offset bench
read only 1.55 LSB because it holds the core and the comparator, while most of
the spread came from the ramp's down step, whose sink-to-source ratio rested
on single 0.42/8 mirrors at about 3 nA. The first frame after reset is now a
calibration frame that converts with every read node held at its common mode,
and every later frame shifts its count window and its result by the measured
code (trim). With the first-cut ramp, ``signoff sim
signoff/akasha_column.toml column`` on the schematic core then gave a
calibration code from -4 to +7 at tt and from -5 to +7 at ss_cold over 5
samples, and the zero conversion read -1 or 0 in every sample.

Full scale clipped at ss_cold after calibration
-----------------------------------------------

This is the first recorded attempt at function_mismatch and kernels_mismatch.
With the calibration frame and the first-cut ramp, the 5 samples at ss_cold
(same run as above, schematic) gave spans of 26, 31, 26, 26 and none, because
one sample read its positive full scale as +15 with overflow and another
reached a 31-code span. The zero was centred, so what remained was the LSB's
own spread. The ramp current comes from the 100 nA reference through small
mirrors, and the offset bench shows lsb_mv from 1.00 to 1.52 mV over 30
samples at tt (sigma 8%, first-cut ramp and bias). The full scale of the loads
does not follow that current, because in weak inversion it is set by ratios
and nUT. The ramp's mirror chain is now built from repeated large units (next
notes).

Codes near -16 lost after the window shift
------------------------------------------

With a 16-period fall, a column whose calibration code is negative opens its
window earlier, before the comparator has fallen, because the comparator
falls about 3 us after the ramp passes below the summing load. The ramp now
falls 26 periods (phases 10 to 35) and the window opens at phase 49, so the
lowest code sees a low pulse of several microseconds for a trim down to about
-9. The overrange conversion of the column bench (operands 10% past negative
full scale) reads -15 without overflow at ss_cold on matched devices, and
-16 without overflow in one of the 5 mismatch samples there.

Ramp fall and LSB spread by mismatch
------------------------------------

The ramp bench (``signoff sim signoff/akasha_column.toml ramp --samples 30``,
schematic) gave the first-cut ramp a sigma of 0.22 LSB at tt and 0.24 LSB at
ss_cold for its fall per down period, and an LSB spread (sigma over mean of
lsb_mv) of 9.4% and 10.0%. Every mirror of the ramp was a single 0.42/8 device
near 3 nA, where about 3 mV of threshold mismatch moves a current by 5 to 7%,
and the 2/2 reference diode of the bias added about 4.5% to the LSB on its own.
The ramp's currents are now counts of repeated units, 4/20 for the pfets and
2/20 for the nfets. The source is steered away during the fall as well as
during reset, so the sink matches one source rather than two and a ratio error
eps moves each down period by eps instead of 2 eps. The reference diode is a
4 by 4 array of L = 2 units, and the ramp reference is three long units in
series that carry 6 nA into a two-unit pfet diode. The same bench now gives a
fall sigma of 0.020 LSB at tt and 0.022 LSB at ss_cold, and an LSB spread of
2.0% and 2.1%.

Sink drain kicking the sink gate
--------------------------------

With the large units in place and the sink's drain left to fall to ground
between falls, the ramp bench gave a fall of 1.13 LSB a period at tt, 1.11 at
ss_cold and 1.16 at ff_hot (schematic, no mismatch), and a depth of 34.7 LSB
after 26 periods at tt. At the start of each fall the drain rose from 0 V to
the ramp through the gate-drain capacitance of units in triode, which lifted
the sink gate by about 25 mV, and the gate took about 10 us to recover. The
sink now parks on a follower from the ramp reference between falls, at 0.2 to
0.6 V over the corners, so the units stay in saturation. Parking it on vdd
through an nfet also fixed the fall, but the drain then discharged into the
ramp as each fall began, and the depth after 26 periods dropped to 24.6 LSB at
tt. With the follower the depth is 25.9 LSB at tt, 26.4 at ss_cold and 25.3 at
ff_hot, against 27.4, 27.6 and 27.3 for the first cut, so the zero conversion
before calibration moves down by 1 to 2 codes.

Bias branches moved by the larger reference diode
-------------------------------------------------

A 4 by 4 array of the old 2/2 reference units lowered every branch current at
the ramp bench's operating point (schematic) by 7.0% at tt, 5.3% at ss_cold
and 9.4% at ff_hot, because a series stack of short units conducts more than
one unit of the same W/L. The units are now 1.86 wide. The tails, the cascode
gate branch, the common-mode sink and the comparator reference are then 0.4%
above the first cut at tt, 2.6% above at ss_cold and 2.6% below at ff_hot.

LSB high with the long ramp reference
-------------------------------------

With 2/20 units in the ramp reference the LSB at tt was 1.34 mV, 6% above the
first cut's 1.26 mV (ramp bench, schematic), which would have narrowed the span
at tt by more than a code. The units are now 1.88 wide, which gives 1.244 mV.
Unlike the first cut's 0.42 wide mirrors, the long units hold the ramp current
nearly level over the corners, and the LSB is 1.216 mV at ss_cold and 1.242 mV
at ff_hot, against 1.077 and 1.435 mV before. The span between the full-scale
conversions should therefore come down by about 11% at ss_cold and rise by
about 16% at ff_hot.

Calibration frame disturbed by the bench's operating point
----------------------------------------------------------

With the matched ramp, the first whole-column run (``signoff run
signoff/akasha_column.toml``, extracted core) read the zero conversion as -1
at tt and ss_cold and -2 at ff_hot after calibration, in every sample. The
ramp fell 33.9 mV in the calibration frame and 32.6 mV in every later frame at
tt (35.0 and 32.0 mV at ff_hot). At the operating point the control's outputs
are all low, so the ramp is not held and sits near vdd with the source in
triode. When reset then pulls the ramp to outn, the ramp's reference diode
(iramp) starts 4.5 mV low at ff_hot and recovers over about 60 us, so the
first fall is deeper. The ramp bench, whose controls start in their reset
state, shows two falls 100 us apart within 0.01 mV of each other. The column
bench now holds rst_n for 62 us, and the zero conversion reads 0 at every
corner and in every sample. The same recovery after a real power-up is
measured by ``make powerup`` (see the crossing runs).

Wire loads of the drawn core
----------------------------

The estimated loads of the schematic were 15 fF on outp and outn and 5 fF on
each read node. Extraction of the drawn core gives 40.1 fF on outp, 35.1 fF on
outn, 12.2 fF on each activation read node and 8.5 fF on each weight read
node, where the multipliers' local outp lines add the 5 fF difference. The
estimates are gone from ``cells/core.spice``, and the intermod, droop and
ramp benches, which hold single multipliers and memories on the schematic,
now load those nodes with the extracted values. With the first-cut ramp the
column's six codes at tt were the same on the schematic and on the first
drawn version of the core (``signoff sim signoff/akasha_column.toml column --corner tt``).
With the 4/4 weight pairs the extracted core gives 47.9 fF on outp, 42.1 fF on
outn, 12.8 fF on an activation read node and 10.2 fF on a weight read node,
counting every other net as ground. Counted that way the earlier layout gave
45.9, 40.2, 12.6 and 8.55 fF, so the benches now use 48, 42, 13 and 10 fF.

Load pair split for a common-centroid layout
--------------------------------------------

A common-centroid load needs each diode in two halves, so the 10/8 devices are
now two 5/8 devices a side, drawn dummy, outp, outn, outn, outp, dummy. The
narrower halves raise the diode voltage by 3.0 mV at tt, 4.2 mV at ss and 0 C
and 1.4 mV at ff and 70 C (operating point of one 10/8 diode against two 5/8
halves at 100 nA each, a single ngspice check with the SKY130 models). Both
loads move together, so the conversion does not see it.

Control lines coupling onto the storage nodes
---------------------------------------------

The first drawn memory cell routed the pfet gate lines of read A and write B
on metal2 across the rise to the storage nodes, and extraction gave 0.47 fF
from read_a_b onto sa and 0.48 fF from write_b_b onto sb. A full 1.8 V edge
then moves a stored operand by about 1.6 mV, 3% of a full-scale operand,
which the calibration does not see. The two lines now drop on metal1 beside
their own devices, and no control line couples more than 0.044 fF onto a
storage node (extracted core).

Kernel error with mismatch near its limit
-----------------------------------------

kernels_mismatch is met, but its worst sample at ss_cold reads the steered
kernel at 8 against an ideal of 5.59 (2.41 LSB against 2.5), while the same
sample's full-scale conversion is the nominal one. An error that moves one
kernel and not the full-scale conversion comes from the offsets of the
multipliers' pairs, weighted by the other operand. By the threshold mismatch
of the lvt devices (about 11 mV um), the 2/2 weight pairs give about 8 mV of
pair offset (16% of a full-scale weight), which puts roughly 0.65 LSB of
sigma on the steered kernel at ss_cold, against about 0.33 LSB from the 4/4
activation pairs. This is an estimate, not a run. A 4/4 weight pair would
halve that term, but its gate capacitance would lower the memory's read gain
by about 8% and take the typical span below 22 codes, so it needs larger
storage capacitors as well. At the crossings ff_hot at 1.71 V and
ff_hot_caphigh (``make crossings``) the same sample read 2.88 and 2.95 LSB,
over the limit.

The weight pairs are now 4/4, and each weight memory (cell amem_weight) holds
three storage units a set, which keeps its read gain at 0.98 against the
larger gate. The core grew from 166.8 by 79.3 um to 182.8 by 151.7 um. On the
extracted core kernels_mismatch reads 0.41 to 1.41 LSB at ss_cold, and the
worst sample at the crossings reads 1.88 LSB at ff_hot at 1.71 V and 1.48 LSB
at ff_hot_caphigh (doc/crossing_runs.rst, where the schematic runs that came
first are recorded).

Model block decks run without the kit's compatibility mode
----------------------------------------------------------

The model bench runs ngspice itself, and the sign-off tool's start-up file,
which sets the HSPICE compatibility mode that SKY130's models need, is not
passed to a command bench. Without it the fitted tails came out at 64.3 nA
instead of 62.9 nA at tt. The bench now writes its own start-up file with
``ngbehavior=hsa`` and fails any deck whose log does not report the mode.

Memory deck started from a failed operating point
-------------------------------------------------

The first memory deck left every write, read and precharge gate open at time
zero. The storage and read nodes then had no DC path, gmin stepping failed,
and the bias was still settling 40 us later, so the fit read pedestals of 21
and 14 mV on the read nodes. Every gate that leads to a storage or read node
is now closed at time zero, and the pedestals read -0.87 and -1.05 mV at tt
(model bench, extracted core with 2/2 weight pairs).

Model ramp with one rate
------------------------

The first model fitted one fall and one rise rate for the ramp and started its
comparator low. At ff_hot its calibration read -3 against the transistors'
-2, and model_agreement read 1.36 LSB. The comparator's 225 um2 input device
loads the ramp with a gate capacitance that changes as the comparator
switches, so the ramp rises about 2.6% faster once cmp is high and falls
about 2% faster while cmp is still high, and the switching kicks a little
charge into the ramp. The model now takes separate rates for cmp low and
high, a step at each comparator edge, and a comparator that starts in the
state of its inputs. model_agreement then reads 0.5, 0 and 1.0 LSB at tt,
ss_cold and ff_hot (``signoff sim signoff/akasha_column.toml model``, model
against the column with the extracted core).

Read nodes moved by the multipliers
-----------------------------------

The model's memory holds each read node at its charge-shared value. In the
column the floating read nodes also take a share of the precharge's kick on
vcm_a and vcm_w, which depends on the operands of the frame before, and they
move with the state of their multiplier through the gate capacitance of its
pairs. At tt an activation read node for +50 mV reads 44.2 mV beside a
positive product and 44.9 mV beside a negative one (a hand run at
tt of the model bench's column deck with the read nodes added to its saved
vectors, on the extracted core with 2/2 weight pairs; that deck is not kept). The memory deck reads its
gains beside products of one sign, so the model's full-scale output is about
2% above the transistors' at tt, and its positive full-scale code reads 12
against 11. That gives the 0.5 LSB of model_agreement at tt on the core with
2/2 weight pairs.

At ff_hot the model's comparator trips within 0.25 of a period of the
transistors' in every conversion. The Laplacian conversion's transistor trip
lies 0.008 of a period after a clock edge and the model's 0.07 before it, so
the model reads one code lower there and model_agreement reads 1.0 LSB, at
its limit. With a trip this close to an edge, a model error of a hundredth of
a period already moves the code, so no refinement of the fits can be counted
on to remove it. Neither effect was mended in the model. On the core as now
drawn, with 4/4 weight pairs and the larger weight storage, the model and
the transistors read the same codes at all three corners, and
model_agreement reads 0 LSB (``signoff run signoff/akasha_column.toml``).

Logic power above the plan
--------------------------

The plan counted 24 registers at 46 fJ each. The control as built has 38,
and the stock clock tree of clkbuf_16 and balancing inverters took the logic
to 3.98 uW at 1 MHz (a run of the flow with the stock tree settings), which with 1.0 uW of analog power misses the 4 uW
total. The flow now builds the tree from clkbuf_2 without dummy loads, and
the routed logic takes 2.54 uW at the typical corner (registers 1.65 uW,
clock tree 0.58 uW, other cells 0.32 uW), with the activity of the logic
testbench's steady group on the routed netlist (``make flow``).

Droop figures from integration ringing
--------------------------------------

The droop bench measured a held read node at 15.5 us, where the trapezoidal
rule made it alternate from point to point by 0.12 to 0.3 mV. The droop
figures (0.023, 0.019 and 0.073 mV) were mostly that ringing. The bench now
integrates with Gear's method. A hand run of the droop deck with the
trapezoidal rule at a reltol of 1e-6, not kept in the tree, gave nearly the
same figures as Gear's method.

First clamp loading the first stage
-----------------------------------

The differential-difference comparator's first clamp was a 1/1 nfet diode on
stage1. It held stage1 at 0.42 to 0.53 V with the ramp 30 mV past the trip,
but it also conducted at the second stage's threshold, so stage1 moved only
70 mV for 4 mV of input around the trip at tt (operating points of bias,
extracted core at zero and one comparator, hand runs not kept). The clamp is
now a long, narrow 0.42/8 diode. It holds stage1 at 0.57, 0.62 and 0.52 V at
tt, ss_cold and ff_hot with the ramp 30 mV past the trip, at least 0.4 V
below the tails, and stage1 crosses the second stage's threshold at every
corner.

Slow comparator from a large mirror
-----------------------------------

In the differential-difference comparator the mirror carries both pairs'
diode-side current, so its threshold mismatch counts twice against one
pair's gm. The first cut drew it as two 2/20 units in series a side, for
80 um2 of channel. Its output device sits in triode while the comparator is
low, and the channel charge that the first stage must then move made the
rise delay 2.8 us at tt and 3.2 us at ss_cold on a ramp of 1.24 mV a period
(one comparator on an ideal ramp, hand runs not kept). In the model bench
the fitted rise delay came to 4.0 us and model_agreement read 0.64, 1.5 and
1.45 LSB at tt, ss_cold and ff_hot (``signoff sim signoff/akasha_column.toml
model``, extracted core), against 1 LSB. A single 8/8 device a side gives a
rise delay of 1.7 us at tt on the same ramp, and model_agreement reads 0.64,
1.0 and 0 LSB. The offset sigma rose from 1.56 to 1.76 LSB (offset bench, 30
samples at tt), within the 3 LSB of offset_sigma. A 10/10 mirror gave 1.64
LSB with a 2.3 us delay, and the column's old 5/5 mirror 2.23 LSB with
0.9 us.

Offset over the stretch row
---------------------------

The second input pair adds its own threshold mismatch, so the output offset
sigma is 1.76 LSB at tt with the 8/8 mirror, against 1.22 LSB for the
column's single-pair comparator. It meets offset_sigma (3 LSB) and misses the
stretch row of 1.5 LSB. A mirror twice as large brought it only to 1.53 LSB,
so the pairs set it. Larger pairs would add gate capacitance to the ramp,
which moves the LSB and with it the span at every corner, so they were not
tried.

Kit clock buffer in the column and row benches
----------------------------------------------

The benches drove the control's clock through a kit buffer. Its fast edges,
two a period, cost most of the Newton iterations and rejected time points of
a run. In 80 us of the row bench at tt, the buffer gave 23926 iterations and
962 rejected time points in 209 s, and a clock fed through its 1k source
impedance straight to the control's input bridge gave 8607 and 31 in 91 s
(hand runs of the row deck, not kept). The clock reaches nothing but that
bridge, so the column, row and power-up benches now feed it without the
buffer. The reset keeps its kit buffer, because it switches once.

Unclamped comparators on the shared ramp
----------------------------------------

The plan expected a comparator without its first-stage clamp to put about
0.6 LSB on the shared ramp each time it trips, through 0.6 pF of gate of the
ramp device. In the row bench at tt, column 0's comparator rise moves by
0.019 LSB between the frame where the other three columns sit at positive
full scale and the frame where they sit at negative full scale, and by
0.0066 LSB with column 1's clamp left out (``signoff sim signoff/row.toml row
--corner tt``, the second on a copy patched with
tests/faults/row_clamp_dropped.patch). While the ramp is above vref the ramp
device carries a small share of its tail, so its gate couples to the tail
through little more than overlap capacitance. Without the clamp, an
operating point with the ramp 30 mV past the trip at tt puts stage1 at
1.05 V and moves the tails by 6 to 7 mV, as the plan said, but almost none
of that reaches the ramp. The planted fault that leaves one clamp out is
therefore not caught by row_crosstalk, and it is listed in signoff/pending.

The clamp was then measured on the drawn comparator, with bias and core
extracted, the ramp driven 20 mV past the trip point at the column's
1.16 mV a period and back. With the clamp stage1 stops at 0.55, 0.60 and
0.50 V at tt, ss_cold and ff_hot, and without it at 1.02, 1.15 and 0.86 V.
The recovery after a trip, from the ramp crossing back to out at half the
supply, is 3.6, 3.4 and 4.0 us with the clamp and 5.3, 5.3 and 5.5 us
without it, and the rise delay 2.9, 3.4 and 2.6 us against 2.3, 2.8 and
2.1 us (hand runs, not kept). The clamp stays for its recovery: the ramp's
undershoot below negative full scale and the count window's start are set
for a comparator that falls about 3 us after the ramp passes, and the
0.6 us that it adds to the rise is the same for every code, which the
calibration removes.

Comparator delay of the drawn first stage
-----------------------------------------

The comparator's rise delay on the column's ramp slope, with its summing
lines from four idle multipliers into the loads, grew from 0.84, 1.29 and
0.55 us on the schematic to 2.47, 3.06 and 2.04 us on the drawn block at tt,
ss_cold and ff_hot
(``signoff sim signoff/comparator.toml comparator_delay`` with and without
``--schematic``). stage1 swings on a 20 nA mirror, so every femtofarad on it
counts. Adding capacitors one at a time to a stripped extraction showed
about 0.7 us for each 5 to 10 fF on stage1 and 0.02 us or less on the diode
line and the tails. Five redraws took the coupling from the diode line to
stage1 from 27 fF to 1.45 fF and the tt delay from 3.4 to 2.48 us (these
hand runs held the summing lines at vref with ideal sources, which the
bench no longer does). The
14.5 fF that remains comes mostly from the stage1 drain strips beside the
input gates and the clamp's gate pad. The delay moves every code by the
same time, which the calibration removes, and it stays well inside the
count window, so the block's own row holds the drawn delay.

MIM bottom plate on metal4
--------------------------

The kit's cap_mim_m3_1 brings its bottom plate up to metal4 on a strip
along the right side of the capacitor. A metal4 strap that left a bias
capacitor's top plate to the right shorted the plates, and LVS found vbp and
vbc on vdd. The straps leave from the top or bottom edge instead.

Sign-off time-outs on a shared machine
--------------------------------------

`make signoff` ran the three configurations at once, each with every core
of the machine, so up to 24 simulations shared 8 cores. In one CI run on a
loaded machine a row bench passed its 30-minute time-out and every row of
signoff/row.toml failed with it. The two long configurations now run side
by side with four cores each, the short ones follow each other on one more,
and the row bench's time-out is 60 minutes.

Row model against the transistor row
------------------------------------

On the schematic converter, the row model differed from its own transistor
row at tt by up to 2.08 LSB after each column's two-point correction
(``signoff sim signoff/row.toml row_model --corner tt``). The cause is vref.
The row resets its ramp into vref in phase 93 from about 37 mV above it,
which lifts vref by 7.5 mV, and vref is still 1.9 mV high when the reset
lets go in phase 10. The ramp keeps that start while vref settles within a
few microseconds, so every fall of the row ended about 1.6 mV short of the
ramp deck's, whose single frame began settled. The row's zero conversion
tripped 1.3 us earlier than the deck's, the calibration read -3 against the
model's -1, and the 0.6 period that a whole-code trim leaves moved every
later code by about 0.6 LSB against the model. Column 0's full-scale
correction turned one split rounding into 2.08 LSB. The number of
comparators that trip together is not the cause: a copy of the row's ramp
deck with three comparators on swapped inputs gave a lone rise delay within
0.03 us of four together on the drawn comparator, and in the row a negative
full scale rose 50.357 us into the frame both alone and three together
(hand runs, not kept). The fitted kicks are at most 0.04 mV a comparator.

The ramp decks of the column and the row now run a whole frame first and
fit the second, whose reset dumps the ramp into vref as in the column and
the row. With the converter simulated from its layouts the row model bench
reads 1.0 LSB, met at its limit (trims 0 in the model and -1 in the
transistors; every code equal but three columns' negative full scale, one
code apart). Column 0's full scale, alone at full scale in its frame,
still rises 0.27 us later than the three full scales of frame 1, and its
cause is open.

Layout slips that only the extracted simulation could catch
-----------------------------------------------------------

A planted layout slip that LVS passes and an extracted row catches was
sought in the comparator, whose rise delay follows the capacitance on
stage1 closely. Capacitors added to its extraction at ss_cold showed that
the delay row (at most 3.9 us, 3.07 us as drawn on the bench as it was then,
with the summing lines held at vref by ideal sources) fails with about 12.5 fF
more from stage1 to vss, 6.3 fF to the diode line or 2.5 fF to stage2.
Eight single slips were drawn on copies, and each still matched in LVS and
met the row at tt, ss_cold and ff_hot: stage1's trunk on metal3 (2.61,
3.22 and 2.16 us), stage1's trunk 3.0 um wide (2.67, 3.29, 2.22), the
quad's stage1 strips without their metal1 (2.65, 3.26, 2.20), XMlb without
its drain vias (2.52, 3.12, 2.09), the diode trunk beside stage1 (2.63,
3.25, 2.19), stage2's run 1.3 um wide (2.71, 3.31, 2.30) and 3.0 um wide
(2.89, 3.51, 2.48), and stage2's trunk moved next to stage1 (2.27, 2.87,
1.84). stage1 runs on metal4 in the middle of the cell, so no single
coordinate, width or layer slip adds more than about 3 fF without a short
that LVS finds. A dummy left out of a matched array is dropped by LVS and
moves no figure of a nominal run, because the kit's mismatch model does not
depend on a device's drawn neighbours. The layout fault that is planted,
the mirror's stage1 tap drawn on XMlb's source strip, is caught by LVS.

Crosstalk of the drawn row
--------------------------

The row reads 0.100 LSB of crosstalk at tt (``signoff sim signoff/row.toml
row --corner tt``), against under 0.02 LSB on the schematic converter. In
that run the ramp less vref of frame 2, where the other three columns sit
at -4, stands against frame 1, where they sit at +4, 0.15 mV higher just
after the release, 0.24 mV lower after the other columns' comparators fall
near phase 28, 0.38 mV higher after they rise near phase 52, and 0.11 mV
higher when the held column crosses near phase 62. The other columns'
comparators are high through the reset of frame 2 and low through that of
frame 1, so the release step, as well as each edge, follows them.

Hand runs of the same deck with its extraction edited, not kept, ruled out
the wiring in the comparator and the decoupling of vref as the path: the
comparator's wiring from the diode line and from the tail to the ramp
removed (0.107 LSB), 10 fF more from the diode line to the ramp
(0.082 LSB), vref's decoupling capacitor removed (0.096 LSB) or drawn at
15 by 15 um (0.103 LSB). The ramp pair's two devices at twice their width
read 0.140 LSB (and four conversions overflow, because the pair's gain
moves against the sum pair's), so the ramp pair's own channel and gate
charge carries part of it, though not in proportion to its area. No
drawing slip on that path was found that the layout can take without
moving the quad, so no fault is planted on it.

A full-swing line beside the ramp does reach the codes when it switches
inside the count window in some frames only. The write lines switch in
phase 61 of every other frame, so column bench hand runs with 2 and 5 fF
from write_a to the ramp read the Laplacian at 4 and 2 (5 without) and
0.95 and 1.95 LSB of kernel error at tt. The column macro runs its ramp
and vref up the left between vss lines and its control lines up the right,
so no slip of one route that brings them together was drawn.

Model agreement on the drawn converter
--------------------------------------

With the comparator, ramp, bias and drivers simulated from their layouts,
model_agreement read 1.5 LSB at tt against its limit of 1 LSB, and 1.0 at
ss_cold and ff_hot (attempt 1, ``make signoff`` on this tree before the
change below). The drawn comparator's rise delay is 3.7 us in the column,
against about 2.4 us on its schematic.

The ramp deck started from an operating point, so its one frame had no
reset dump: the column's reset connects a ramp about 35 mV above vref and
lifts vref by about 1 mV, which settles in a few microseconds. The deck now
runs a whole frame first and fits the second. Its zero conversion then rises
65.88 us into the frame, against 65.906 us in the transistor column and
66.12 us before (attempt 2, ``signoff sim signoff/akasha_column.toml model
--corner tt,ss_cold,ff_hot``, 1.5, 1.0 and 0.0 LSB). At tt the model's raw
zero conversion falls 0.12 period later than the transistors', and the
transistors' zero sits 0.09 period before a clock edge. So the calibration
trims the model by one code more, and Sobel, Laplacian and steered each
round one code apart, while the unquantised codes agree within 0.2 LSB. The
ramp's step at the comparator's falling edge (-0.31 mV on the ramp, -0.21 mV
on vref, which recovers within about 6 us) was checked against the deck and
is modelled as it is.

The model's ramp is a few rates, steps and kicks, and its trajectory
strayed from the transistors' by up to 0.3 mV: the rates settle for about
five periods after the release and the turn, and each comparator edge
kicks the ramp and vref, which then relax over several periods. The ramp
deck also loaded the ramp with 10 fF and the control lines with estimated
wires that the column bench does not have, and drove its controls with
5 ns edges where the column's control drives them through 1 ns bridges.
The step at the turn follows that edge, because the source's steering
devices overlap for a moment, and at ss_cold it differed by 0.05 mV between
the deck and the column.

The ramp deck is now the column itself without its control (attempt 3):
eight frames, the first to settle and seven at sums from -4.4 to +4.4, with
the operands driven onto the read nodes and the ramp controls passed
through the same bridges as the column bench's. The ramp deck, the row's
ramp deck and the memory deck carry no estimated wire loads any more,
because the column and row benches that the model is compared with carry
none between their blocks. The model runs the deck's
frames with its memory taken out, and the comparator's rise delay becomes a
table over outp - outn at the crossing: the deck's rise less the model's
own crossing. The delay so takes up what the ramp's equations leave out at
each sum. model_agreement reads 0, 0 and 0 LSB at tt, ss_cold and ff_hot,
and the zero conversion rises within 0.003, 0.002 and 0.012 period of the
transistors' (``signoff sim signoff/akasha_column.toml model``, one corner
at a time, on this tree). The memory deck now drives its controls through
the same bridges too.

Model timing against the transistors
------------------------------------

The model bench prints timing_error_periods, the worst difference between
the model's comparator rise and the transistors' over the calibration and
the seven conversions of the column bench, unquantised. Its row of the
project is 0.03 period, which splits a whole-code trim at about 6% of zero
positions. Three recorded attempts, each ``signoff sim
signoff/akasha_column.toml model`` at tt, ss_cold and ff_hot:

1. Rise delay tabulated over the sum against the model's own ramp, from a
   deck of the column's loads with 5 ns control edges: 0.145, 0.166 and
   0.135 period.
2. Controls through the column bench's bridges, and the summing loads
   fitted from weak into moderate inversion over 20 to 200 nA, where a
   logarithm fitted below 40 nA is 0.7 to 1.6 mV off at the loads' 80 to
   130 nA: 0.119, 0.108 and 0.169 period.
3. Memory levels taken 30 us into the read, after the read nodes settle,
   and referred back along the droop: 0.105, 0.095 and 0.159 period.

The calibration and zero conversions now agree within 0.012 period, and the
rest is the memory and the multipliers. Reading the transistor column's
read nodes at each trip shows the activation nodes off the model's
g * a + o + droop by -0.56 to +0.43 mV. The offset is nearly common to a
frame's four cells and follows no single operand: a least-squares fit over
the 28 cells of the seven conversions on the cell's own operands, the
frame's sums and the previous frame's leaves 0.18 mV of 0.24 mV rms. It is
not the integration either: the column at a reltol of 1e-4 moved the nodes
by at most 0.02 mV and the rises by at most 0.012 period (hand runs of the
model bench's column deck, not kept). Through the multipliers the memory
puts -0.09 to +0.04 mV on outp - outn, and the multiplier fit, whose
residual on the full-weight sweeps grows to 0.04 mV at full scale, adds
-0.06 to +0.01 mV. Overrange (-0.159 period at ff_hot) and negative full
scale are the worst. Cutting the comparator's delay would not help, since
the zero conversion is already within 0.012 period. The row stays listed
in signoff/pending with its best figures, 0.105, 0.095 and 0.159 period.

Positive full scale clipped hot with high capacitors
----------------------------------------------------

The ramp reference was three 1.88/20 units in series, mirrored from the
reference array of 1.86/2 units. The ratio of two channel lengths in weak
inversion follows their threshold difference over nU_T, so the ramp current
fell 15.6% from 0 to 70 C (6.46 to 5.45 nA at tt, a hand sweep of the
schematic bias into the bias bench's load, not kept), while a copy of one
multiplier tail fell 2.4% in the same sweep and the core's full scale held
(core_full_scale 16.8, 16.9 and 16.7 mV at tt, ss_cold and ff_hot).
The LSB then fell with temperature on top of the high MIM corner. The whole
column at ss and at ff, 1.71 V, 70 C, with high R and C
(``signoff sim signoff/column_hot.toml column``, extracted blocks) read +15
with overflow on the positive full-scale conversion, with -16 and -15 at
negative full scale. The locked corners pair cold with high capacitors and
hot with low ones, where the two effects cancel, so no CI row saw it.

The ramp reference is now sixteen of the array's own units in series, so its
ratio to iref is a count of units. Its current rises 1.0% from 0 to 70 C at
every process corner (the same hand sweep), and the extracted bias gives 6.42, 6.39
and 6.47 nA at tt, ss_cold and ff_hot. Sixteen units rather than seventeen
(6.05 nA) centre the span between the crossings, because the LSB still
follows the MIM corner by about 12% each way. The same runs now read +14 and
+13 at positive full scale with spans of 27 and 25 codes, and the 24
crossings of ``signoff/crossings/column_grid.toml`` give 20 to 27 codes with
no overflow, the -4.4 conversion included (doc/crossing_runs.rst). This was
the first attempt.

The row model's agreement with its own transistor row at tt moved from 1.0
to 1.85 LSB with this change (``signoff run signoff/row.toml``). Its errors
did not change: on the earlier reference the model already read every
negative full scale one code high and column 0's zero in frame 2 one code
low (``signoff sim signoff/row.toml row_model --corner tt`` on that tree).
The agreement held there only because every column's full scale matched.
Now the transistors convert +4 in columns 1 to 3 of frame 1 to 12, while
the model's 12.58 rounds to 13, so the two-point correction of those columns
maps the negative full scales 1.85 codes apart. The row stays listed in
signoff/pending.
