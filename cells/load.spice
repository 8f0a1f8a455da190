* Summing loads
.subckt load outp outn vss
* two 5/8 halves a side, drawn ABBA between dummies. 80 um2 a side keeps the
* pair's threshold mismatch under 1 mV
XMp1 outp outp vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn1 outn outn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn2 outn outn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMp2 outp outp vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends load
