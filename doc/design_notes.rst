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
