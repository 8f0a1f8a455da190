* Differential-difference ramp comparator
.subckt comparator ramp vref outp outn out vbn vbn_cascode vdd vss

* own bias line, 10 nA mirrored from the bias cell's reference, cascoded
XMs ibias_sink vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsc ibias vbn_cascode ibias_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias diode
XMd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp pair tail, 70 nA from seven copies of the diode
* A single device holds the delay within 0.06 us over the input range, so the tails have no cascode.
XMt1 tail_ramp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2 tail_ramp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3 tail_ramp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4 tail_ramp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt5 tail_ramp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt6 tail_ramp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt7 tail_ramp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sum pair tail, the same seven units
XMt8 tail_sum ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt9 tail_sum ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt10 tail_sum ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt11 tail_sum ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt12 tail_sum ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt13 tail_sum ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt14 tail_sum ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp against vref, ramp on the diode side
* 225 um2 a device, because lvt threshold mismatch is about 11 mV um.
* Wells on vdd, because a well on the tail couples the ramp into the stage.
XMr diode ramp tail_ramp vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMv stage1 vref tail_ramp vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* outn against outp, outn on the diode side, matched to the ramp pair
XMn diode outn tail_sum vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMp stage1 outp tail_sum vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* mirror load, 70 nA a side at the trip
* 64 um2 a device in weak inversion. Its threshold mismatch counts twice
* against one pair's gm, but a larger or longer device holds more channel
* charge in triode, which the first stage must move at every trip.
XMla diode diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlb stage1 diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first-stage clamp
* Holds stage1 about 0.1 V above the mirror's gate once the output side
* wins, well below the tails, so no pair device leaves saturation. On the
* drawn block it cuts the recovery after a trip from 5.3 to 3.6 us at tt
* (5.3 to 3.4 us at ss_cold), which the undershoot below negative full scale
* needs, for 0.6 us more rise delay, which the calibration removes. Its long,
* narrow channel keeps it near cut-off while stage1 passes the second
* stage's threshold.
XMc stage1 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage, 20 nA
* small lvt device, so it trips low on the first stage output with little gate load
XM2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMp2a stage2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2b stage2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
Xinv stage2 vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends comparator
