* Multiplier and load transfer of the core, DC
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn vdd vref vdd 0 bias

* both sets written and read and the precharge off, so that each read node
* follows its input
Von on 0 {vdd}
Voff off 0 0

* operands: each common mode plus its own offset and a common one, written
* through 10k (linear sources, as in the core bench)
Vall all 0 0
Va0 da0 0 0
Va1 da1 0 0
Va2 da2 0 0
Va3 da3 0 0
Vw0 dw0 0 0
Vw1 dw1 0 0
Vw2 dw2 0 0
Vw3 dw3 0 0
Vwall wall 0 0
Ea0 ma0 vcm_a da0 0 1
Ea1 ma1 vcm_a da1 0 1
Ea2 ma2 vcm_a da2 0 1
Ea3 ma3 vcm_a da3 0 1
Eb0 sa0 ma0 all 0 1
Eb1 sa1 ma1 all 0 1
Eb2 sa2 ma2 all 0 1
Eb3 sa3 ma3 all 0 1
Ew0 mw0 vcm_w dw0 0 1
Ew1 mw1 vcm_w dw1 0 1
Ew2 mw2 vcm_w dw2 0 1
Ew3 mw3 vcm_w dw3 0 1
Ec0 sw0 mw0 wall 0 1
Ec1 sw1 mw1 wall 0 1
Ec2 sw2 mw2 wall 0 1
Ec3 sw3 mw3 wall 0 1
Ra0 sa0 a_in0 10k
Ra1 sa1 a_in1 10k
Ra2 sa2 a_in2 10k
Ra3 sa3 a_in3 10k
Rw0 sw0 w_in0 10k
Rw1 sw1 w_in1 10k
Rw2 sw2 w_in2 10k
Rw3 sw3 w_in3 10k

Xcore a_in0 a_in1 a_in2 a_in3 w_in0 w_in1 w_in2 w_in3 vcm_a vcm_w outp outn vbp vbc
+ on off on off on off on off off on vdd 0 core

* estimated wire loads of the column
Cwvbp vbp 0 20f
Cwvbc vbc 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "transfer: one activation swept at a full weight, for each multiplier"
alter vw0 dc = 0.05
dc va0 -0.06 0.06 0.005
wrdata activation0.txt v(outp) v(outn)
alter vw0 dc = 0
alter vw1 dc = 0.05
dc va1 -0.06 0.06 0.005
wrdata activation1.txt v(outp) v(outn)
alter vw1 dc = 0
alter vw2 dc = 0.05
dc va2 -0.06 0.06 0.005
wrdata activation2.txt v(outp) v(outn)
alter vw2 dc = 0
alter vw3 dc = 0.05
dc va3 -0.06 0.06 0.005
wrdata activation3.txt v(outp) v(outn)
alter vw3 dc = 0
echo "transfer: one weight swept at a full activation, for each multiplier"
alter va0 dc = 0.05
dc vw0 -0.06 0.06 0.005
wrdata weight0.txt v(outp) v(outn)
alter va0 dc = 0
alter va1 dc = 0.05
dc vw1 -0.06 0.06 0.005
wrdata weight1.txt v(outp) v(outn)
alter va1 dc = 0
alter va2 dc = 0.05
dc vw2 -0.06 0.06 0.005
wrdata weight2.txt v(outp) v(outn)
alter va2 dc = 0
alter va3 dc = 0.05
dc vw3 -0.06 0.06 0.005
wrdata weight3.txt v(outp) v(outn)
alter va3 dc = 0
echo "transfer: every activation swept at full weights of both signs"
alter vwall dc = 0.05
dc vall -0.06 0.06 0.005
wrdata sum_positive.txt v(outp) v(outn)
alter vwall dc = -0.05
dc vall -0.06 0.06 0.005
wrdata sum_negative.txt v(outp) v(outn)
.endc
.end
