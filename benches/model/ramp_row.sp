* Row ramp and its four comparators at the row's phases, one sum a frame
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn iramp vref vdd 0 bias

* operands: every activation at one common offset and every weight at +1,
* written and read continuously through both sets, so that the summing
* lines sit on the loads' own impedance and follow the offset at once.
* The offset steps in phase 96 of each frame, after the ramp's reset:
* frame 0 settles at zero, and frames 1 to 7 hold the sums 0, 3.6, -3.6,
* -4.4, 4.4, -2 and 2, which blockfit.RAMP_SUMS lists in the same order.
Vall all 0 PWL(0 0
+ 206.5u 0 206.6u 0.045 306.5u 0.045 306.6u -0.045 406.5u -0.045 406.6u -0.055
+ 506.5u -0.055 506.6u 0.055 606.5u 0.055 606.6u -0.025 706.5u -0.025 706.6u 0.025)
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

* ramp controls of eight frames through the row's drivers, clock
* edges at 0.5 us + n us and phase 0 of frame k at 10.5 us + k * 100 us:
* reset until phase 10, down in phases 10 to 35, the rise, and reset again
* from phase 93. Frame 0's reset finds the ramp high and dumps that charge
* into vref, so that every later frame starts as in the row.
* The controls pass through the bridges that the column bench's control
* drives through, because the step at the turn follows the edge that the
* source's steering devices see and the time steps taken across it.
Vrst ramp_rst_src 0 PWL(0 {vdd}
+ 20.5u {vdd} 20.505u 0 103.5u 0 103.505u {vdd} 120.5u {vdd} 120.505u 0 203.5u 0 203.505u {vdd}
+ 220.5u {vdd} 220.505u 0 303.5u 0 303.505u {vdd} 320.5u {vdd} 320.505u 0 403.5u 0 403.505u {vdd}
+ 420.5u {vdd} 420.505u 0 503.5u 0 503.505u {vdd} 520.5u {vdd} 520.505u 0 603.5u 0 603.505u {vdd}
+ 620.5u {vdd} 620.505u 0 703.5u 0 703.505u {vdd} 720.5u {vdd} 720.505u 0 803.5u 0 803.505u {vdd})
Vdn ramp_dn_src 0 PWL(0 0
+ 20.5u 0 20.505u {vdd} 46.5u {vdd} 46.505u 0 120.5u 0 120.505u {vdd} 146.5u {vdd} 146.505u 0
+ 220.5u 0 220.505u {vdd} 246.5u {vdd} 246.505u 0 320.5u 0 320.505u {vdd} 346.5u {vdd} 346.505u 0
+ 420.5u 0 420.505u {vdd} 446.5u {vdd} 446.505u 0 520.5u 0 520.505u {vdd} 546.5u {vdd} 546.505u 0
+ 620.5u 0 620.505u {vdd} 646.5u {vdd} 646.505u 0 720.5u 0 720.505u {vdd} 746.5u {vdd} 746.505u 0)
aramp_in [ramp_rst_src ramp_dn_src] [ramp_rst_d ramp_dn_d] control_in
.model control_in adc_bridge in_low={vdd/2} in_high={vdd/2}
aramp_out [ramp_rst_d ramp_dn_d] [ramp_rst ramp_dn] control_out
.model control_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

Von on 0 {vdd}
Voff off 0 0
Xdrv off off off off off ramp_rst ramp_dn write_a write_a_b write_b write_b_b
+ read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down vdd 0 drivers_row

* one core with both sets followed, and the row ramp and four comparators
* on its outputs, so that they trip together, as the row bench joins them
Xcore a_in0 a_in1 a_in2 a_in3 w_in0 w_in1 w_in2 w_in3 vcm_a vcm_w outp outn vbp vbc
+ on off on off on off on off off on vdd 0 core
Xramp ramp vref iramp reset reset_b down vdd 0 ramp_row
Xcmp0 ramp vref outp outn cmp vbn iref vdd 0 comparator
Xcmp1 ramp vref outp outn cmp1 vbn iref vdd 0 comparator
Xcmp2 ramp vref outp outn cmp2 vbn iref vdd 0 comparator
Xcmp3 ramp vref outp outn cmp3 vbn iref vdd 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ramp) v(vref) v(outp) v(outn) v(cmp)
echo "ramp: eight frames, one sum a frame"
tran 20n 803u 0 50n
linearize
wrdata ramp.txt v(ramp) v(vref) v(outp) v(outn) v(cmp)
.endc
.end
