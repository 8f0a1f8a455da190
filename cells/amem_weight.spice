* Weight memory cell
* Each set holds three storage units (1.53 pF) because the 4/4 weight pair
* loads the read node with about 27 fF, which would cost one unit about 4% of
* its read gain.
.subckt amem_weight in out vcm wr_a wr_a_b wr_b wr_b_b rd_a rd_a_b rd_b rd_b_b pre pre_b vdd vss

* storage
XCa1 sa vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCa2 sa vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCa3 sa vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCb1 sb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCb2 sb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCb3 sb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* write gates
XMwan sa wr_a in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMwap sa wr_a_b in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMwbn sb wr_b in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMwbp sb wr_b_b in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* read gates
XMran out rd_a sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrap out rd_a_b sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrbn out rd_b sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrbp out rd_b_b sb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge of the read node
XMpn out pre vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpp out pre_b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends amem_weight
