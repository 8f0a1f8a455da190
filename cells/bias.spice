* Bias of the column
.subckt bias iref vbp vbc vcm_a vcm_w icmp iramp vdd vss

* reference stack, 100 nA from the bench
XMr vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrc iref iref vbn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail master sink, 50 nA, cascoded
XMs1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1c vbp iref s1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail master, same device and cascode as each tail
XMp1 m1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1c vbp vbc m1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate: weak device, 0.12 V of drain for the tail sources
XMs2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2c vbc iref s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpc vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* common modes: a pfet_01v8 and an lvt diode hung from vdd, so they follow the pairs
XMcw vcm_w vcm_w vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* own well on its source, so body effect does not pull vcm_a to ground at ss
XMca vcm_a vcm_a vcm_w vcm_w sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* plain sink, vcm_a is too low for a cascode at ss and 0 C. 40 nA so
* that the kick of a precharge has settled before the count
XMs3 vcm_a vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator reference, 10 nA
XMs4 s4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs4c icmp iref s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ramp reference, about 3 nA, two long devices in series
XMs5 s5 vbn s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs6 s6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs5c iramp iref s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decoupling
XCw vcm_w vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCa vcm_a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCc vbc vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends bias
