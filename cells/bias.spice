* Bias of the column
.subckt bias iref vbp vbc vcm_a vcm_w vbn iramp vref vdd vss

* reference stack, 100 nA from the bench
* The diode is a 4 by 4 array of L = 2 units, the channel of the branch
* sinks, so their ratios hold at every corner while its threshold mismatch
* falls to about a quarter for the ramp's LSB. A stack of units conducts a
* little more than one unit, so the units are 1.86 wide rather than 2.
XMr11 r11 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr12 r12 vbn r11 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr13 r13 vbn r12 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr14 vbn vbn r13 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr21 r21 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr22 r22 vbn r21 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr23 r23 vbn r22 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr24 vbn vbn r23 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr31 r31 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr32 r32 vbn r31 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr33 r33 vbn r32 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr34 vbn vbn r33 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr41 r41 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr42 r42 vbn r41 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr43 r43 vbn r42 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMr44 vbn vbn r43 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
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

* ramp reference, 6.4 nA
* Sixteen reference units in series, so that its ratio to iref is a count of
* units. A channel length of its own would move that ratio by 15% over 0 to
* 70 C, while the core's full scale holds.
XMu1 s5 vbn u1 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu2 u1 vbn u2 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu3 u2 vbn u3 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu4 u3 vbn u4 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu5 u4 vbn u5 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu6 u5 vbn u6 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu7 u6 vbn u7 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu8 u7 vbn u8 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu9 u8 vbn u9 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu10 u9 vbn u10 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu11 u10 vbn u11 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu12 u11 vbn u12 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu13 u12 vbn u13 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu14 u13 vbn u14 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu15 u14 vbn u15 vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMu16 u15 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.86 l=2 ad=0.539 as=0.539 pd=4.3 ps=4.3
XMs5c iramp iref s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* row reference: a replica tail into one unit of the summing load, the
* same current density as each load at zero sum, so the ramp pairs sit at the
* sum pairs' common mode at every corner
XMq1 q1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq1c vref vbc q1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq2 vref vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* decoupling
XCw vcm_w vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCa vcm_a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCc vbc vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* vref: small enough that the ramp's reset charge settles before the next fall
XCr vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
