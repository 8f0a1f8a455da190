* Memory write, read and droop in the core
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn vdd vref vdd 0 bias

* operands of both signs and zero, written through 10k
Va0 a0_src vcm_a 0.05
Va1 a1_src vcm_a -0.05
Va2 a2_src vcm_a 0.025
Va3 a3_src vcm_a 0
Vw0 w0_src vcm_w -0.05
Vw1 w1_src vcm_w 0.05
Vw2 w2_src vcm_w 0
Vw3 w3_src vcm_w 0.025
Ra0 a0_src a_in0 10k
Ra1 a1_src a_in1 10k
Ra2 a2_src a_in2 10k
Ra3 a3_src a_in3 10k
Rw0 w0_src w_in0 10k
Rw1 w1_src w_in1 10k
Rw2 w2_src w_in2 10k
Rw3 w3_src w_in3 10k

* controls at the column's phases, clock edges at 0.5 us + n us: set A
* written in phases 61 to 95 of one frame, precharged in phase 0 and read
* in phases 2 to 98 of the next. Every gate that leads to a storage or read
* node is closed at time zero, so that the operating point defines them all.
* The controls pass through the bridges that the column bench's control
* drives through, because the pedestals follow the drivers' edges.
Vwr_a wr_a_src 0 PWL(0 {vdd} 36.5u {vdd} 36.505u 0)
Vwr_b wr_b_src 0 PWL(0 {vdd} 1.5u {vdd} 1.505u 0)
Vpre pre_src 0 PWL(0 {vdd} 1.5u {vdd} 1.505u 0 40.5u 0 40.505u {vdd} 41.5u {vdd} 41.505u 0)
Vrd_a rd_a_src 0 PWL(0 0 42.5u 0 42.505u {vdd} 139.5u {vdd} 139.505u 0)
acontrol_in [wr_a_src wr_b_src pre_src rd_a_src] [wr_a_d wr_b_d pre_d rd_a_d] control_in
.model control_in adc_bridge in_low={vdd/2} in_high={vdd/2}
acontrol_out [wr_a_d wr_b_d pre_d rd_a_d] [wr_a wr_b pre rd_a] control_out
.model control_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
Voff off 0 0
Xdrv wr_a wr_b rd_a off pre off off write_a write_a_b write_b write_b_b
+ read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down vdd 0 drivers

Xcore a_in0 a_in1 a_in2 a_in3 w_in0 w_in1 w_in2 w_in3 vcm_a vcm_w outp outn vbp vbc
+ write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd 0 core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.a0) v(xcore.a1) v(xcore.a2) v(xcore.a3) v(xcore.w0) v(xcore.w1)
+ v(xcore.w2) v(xcore.w3) v(vcm_a) v(vcm_w)
echo "memory: write, precharge and read of set A"
tran 50n 140u 0 100n
linearize
wrdata memory.txt v(xcore.a0) v(xcore.a1) v(xcore.a2) v(xcore.a3) v(xcore.w0)
+ v(xcore.w1) v(xcore.w2) v(xcore.w3) v(vcm_a) v(vcm_w)
.endc
.end
