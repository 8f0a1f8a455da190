* Row ramp and its four comparators at the row's phases
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn iramp vref vdd 0 bias

* core with both sets followed and every operand moved by one common
* activation offset at full weights, so that outp sits above, on or below
* outn
Von on 0 {vdd}
Voff off 0 0
Vall all 0 0
Ea a_src vcm_a all 0 1
Vw w_src vcm_w 0.05
Ra0 a_src a_in0 10k
Ra1 a_src a_in1 10k
Ra2 a_src a_in2 10k
Ra3 a_src a_in3 10k
Rw0 w_src w_in0 10k
Rw1 w_src w_in1 10k
Rw2 w_src w_in2 10k
Rw3 w_src w_in3 10k
Xcore a_in0 a_in1 a_in2 a_in3 w_in0 w_in1 w_in2 w_in3 vcm_a vcm_w outp outn vbp vbc
+ on off on off on off on off off on vdd 0 core

* ramp controls through the kit drivers, clock edges at 0.5 us + n us with
* phase 0 at 10.5 us: reset until phase 10, down in phases 10 to 35, the
* rise, and reset again from phase 93. The second frame, with phase 0 at
* 110.5 us, is the one fitted. Its reset finds the ramp high and dumps that
* charge into vref, which then settles through the frame as in the column.
Vrst ramp_rst 0 PWL(0 {vdd} 20.5u {vdd} 20.505u 0 103.5u 0 103.505u {vdd} 120.5u {vdd} 120.505u 0)
Vdn ramp_dn 0 PWL(0 0 20.5u 0 20.505u {vdd} 46.5u {vdd} 46.505u 0
+ 120.5u 0 120.505u {vdd} 146.5u {vdd} 146.505u 0)
Xdrv off off off off off ramp_rst ramp_dn write_a write_a_b write_b write_b_b
+ read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down vdd 0 drivers_row

* row ramp and four comparators on one core's outputs, so that they trip
* together, with the row's estimated wire loads on ramp and vref
Xramp ramp vref iramp reset reset_b down vdd 0 ramp_row
Xcmp0 ramp vref outp outn cmp vbn iref vdd 0 comparator
Xcmp1 ramp vref outp outn cmp1 vbn iref vdd 0 comparator
Xcmp2 ramp vref outp outn cmp2 vbn iref vdd 0 comparator
Xcmp3 ramp vref outp outn cmp3 vbn iref vdd 0 comparator
Cwramp ramp 0 50f
Cwvref vref 0 50f

* estimated wire loads of the row's control and bias lines
Cwvbp vbp 0 80f
Cwvbc vbc 0 80f
Cwrr reset 0 5f
Cwrrb reset_b 0 5f
Cwdn down 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ramp) v(vref) v(outp) v(outn) v(cmp)
echo "ramp: outp on outn"
tran 20n 205u 0 50n
linearize
wrdata ramp_zero.txt v(ramp) v(vref) v(outp) v(outn) v(cmp)
echo "ramp: outp above outn"
alter vall dc = 0.045
tran 20n 205u 0 50n
linearize
wrdata ramp_positive.txt v(ramp) v(vref) v(outp) v(outn) v(cmp)
echo "ramp: outp below outn"
alter vall dc = -0.045
tran 20n 205u 0 50n
linearize
wrdata ramp_negative.txt v(ramp) v(vref) v(outp) v(outn) v(cmp)
.endc
.end
