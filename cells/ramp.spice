* Single-slope ramp
.subckt ramp ramp vref iramp reset reset_b down vdd vss

* Every current here is a repeated pfet unit (4/20, 80 um2) or nfet unit
* (2/20, 40 um2). Near weak inversion only threshold mismatch sets a ratio,
* so area buys matching, and the ratios are counts of units.

* reference diode, two units for the 6.4 nA from the bias
XMp0a iramp iramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp0b iramp iramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp source, one unit
XMs src iramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steer the source to the ramp only while it rises. During reset its current
* would shift the start by nUT/I(outn), which moves with the input. During the
* fall the sink then matches one source, not two, so a sink error eps moves
* each down period by eps rather than 2 eps.
Xdown down vss vss vdd vdd down_b sky130_fd_sc_hd__inv_1
XMsr mid reset src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsf ramp down mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsd vss reset_b src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMse vss down_b src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* copy of the source for the sink, one unit
XMp1 nd iramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink diode and sink, two units each
XMn0a nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn0b nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1 sk nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk2 sk nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd ramp down sk vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Park the sink on a follower between falls. Left to collapse to ground, the
* sink's drain kicks nd by about 25 mV through the large units at every fall,
* and nd takes about 10 us to recover. The park level, 0.2 to 0.6 V over the
* corners, keeps the units in saturation.
XMdp park down_b sk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf vdd iramp park vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to the row reference
XMrn ramp reset vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrp ramp reset_b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ramp capacitor, 2 pF
XCr ramp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends ramp
