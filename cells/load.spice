* Summing loads
.subckt load outp outn vss
* 80 um2 a device keeps the pair's threshold mismatch under 1 mV
XMp outp outp vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMn outn outn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends load
