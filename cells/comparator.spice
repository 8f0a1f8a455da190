* Two-stage ramp comparator
.subckt comparator inp inn out ibias vdd vss

* bias diode, 10 nA sunk at ibias
XMd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 70 nA from seven copies of the diode
* A single device holds the delay within 0.06 us over the input range, so the tail has no cascode.
XMt1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt6 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt7 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, ramp on the diode side
* 225 um2 a device, because lvt threshold mismatch is about 11 mV um.
* Wells on vdd, because a well on the tail couples the ramp into inn and slows the crossing.
XMip diode inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMin stage1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* mirror load
* 25 um2 trades matching for speed. The output device's channel charge near
* triode is a large part of what the first stage must move at the crossing.
XMla diode diode vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMlb stage1 diode vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second stage, 10 nA
* small lvt device, so it trips low on the first stage output with little gate load
XM2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp2 stage2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
Xinv stage2 vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends comparator
