* Single-slope ramp
.subckt ramp ramp outn iramp reset reset_b down vdd vss

* reference diode, a few nA from the bias
XMp0 iramp iramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ramp source, one unit
XMs src iramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steer the source away while the ramp is held at outn. Its current into the
* reference load would shift the ramp's start by nUT/I(outn), which changes with
* the input and bends the transfer curve.
XMsr ramp reset src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsd vss reset_b src vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* copy of the reference for the sink
XMp1 nd iramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn0 nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sink, two copies of the diode, so the ramp falls exactly as fast as it rises
XMk1 sk nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMk2 sk nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd ramp down sk vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset to the reference load
XMrn ramp reset outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrp ramp reset_b outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ramp capacitor, 2 pF
XCr ramp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends ramp
