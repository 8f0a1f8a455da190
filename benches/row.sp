* Row of four columns on one ramp, calibration and five frames
.include $ROOT/cells/core.spice
.include $ROOT/cells/row4.spice
.include $ROOT/rtl/row_logic.spice
.include $ROOT/benches/row_stimulus.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* clock and reset through a source impedance
* The clock reaches only the control's input bridge, so it has no kit buffer,
* whose fast edges cost more than half of the run's time points.
Vclk clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
* rst_n is released at 2 us, and the control runs three frames before it
* calibrates, time enough for the ramp's mirrors to recover from the
* operating point. The calibration frame starts at 303.5 us.
Vrst rst_src 0 PWL(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_pin 1k
Xrst rst_pin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

* operand writers, each column's offsets about the common modes behind 10k
Ven en 0 PWL(0 0 1u 1)
Ba0_0 a_drv0_0 0 V=v(en)*(v(vcm_a)+v(a_src0_0))
Bw0_0 w_drv0_0 0 V=v(en)*(v(vcm_w)+v(w_src0_0))
Ba1_0 a_drv1_0 0 V=v(en)*(v(vcm_a)+v(a_src1_0))
Bw1_0 w_drv1_0 0 V=v(en)*(v(vcm_w)+v(w_src1_0))
Ba2_0 a_drv2_0 0 V=v(en)*(v(vcm_a)+v(a_src2_0))
Bw2_0 w_drv2_0 0 V=v(en)*(v(vcm_w)+v(w_src2_0))
Ba3_0 a_drv3_0 0 V=v(en)*(v(vcm_a)+v(a_src3_0))
Bw3_0 w_drv3_0 0 V=v(en)*(v(vcm_w)+v(w_src3_0))
Ba0_1 a_drv0_1 0 V=v(en)*(v(vcm_a)+v(a_src0_1))
Bw0_1 w_drv0_1 0 V=v(en)*(v(vcm_w)+v(w_src0_1))
Ba1_1 a_drv1_1 0 V=v(en)*(v(vcm_a)+v(a_src1_1))
Bw1_1 w_drv1_1 0 V=v(en)*(v(vcm_w)+v(w_src1_1))
Ba2_1 a_drv2_1 0 V=v(en)*(v(vcm_a)+v(a_src2_1))
Bw2_1 w_drv2_1 0 V=v(en)*(v(vcm_w)+v(w_src2_1))
Ba3_1 a_drv3_1 0 V=v(en)*(v(vcm_a)+v(a_src3_1))
Bw3_1 w_drv3_1 0 V=v(en)*(v(vcm_w)+v(w_src3_1))
Ba0_2 a_drv0_2 0 V=v(en)*(v(vcm_a)+v(a_src0_2))
Bw0_2 w_drv0_2 0 V=v(en)*(v(vcm_w)+v(w_src0_2))
Ba1_2 a_drv1_2 0 V=v(en)*(v(vcm_a)+v(a_src1_2))
Bw1_2 w_drv1_2 0 V=v(en)*(v(vcm_w)+v(w_src1_2))
Ba2_2 a_drv2_2 0 V=v(en)*(v(vcm_a)+v(a_src2_2))
Bw2_2 w_drv2_2 0 V=v(en)*(v(vcm_w)+v(w_src2_2))
Ba3_2 a_drv3_2 0 V=v(en)*(v(vcm_a)+v(a_src3_2))
Bw3_2 w_drv3_2 0 V=v(en)*(v(vcm_w)+v(w_src3_2))
Ba0_3 a_drv0_3 0 V=v(en)*(v(vcm_a)+v(a_src0_3))
Bw0_3 w_drv0_3 0 V=v(en)*(v(vcm_w)+v(w_src0_3))
Ba1_3 a_drv1_3 0 V=v(en)*(v(vcm_a)+v(a_src1_3))
Bw1_3 w_drv1_3 0 V=v(en)*(v(vcm_w)+v(w_src1_3))
Ba2_3 a_drv2_3 0 V=v(en)*(v(vcm_a)+v(a_src2_3))
Bw2_3 w_drv2_3 0 V=v(en)*(v(vcm_w)+v(w_src2_3))
Ba3_3 a_drv3_3 0 V=v(en)*(v(vcm_a)+v(a_src3_3))
Bw3_3 w_drv3_3 0 V=v(en)*(v(vcm_w)+v(w_src3_3))
Ra0_0 a_drv0_0 a_in0_0 10k
Rw0_0 w_drv0_0 w_in0_0 10k
Ra1_0 a_drv1_0 a_in1_0 10k
Rw1_0 w_drv1_0 w_in1_0 10k
Ra2_0 a_drv2_0 a_in2_0 10k
Rw2_0 w_drv2_0 w_in2_0 10k
Ra3_0 a_drv3_0 a_in3_0 10k
Rw3_0 w_drv3_0 w_in3_0 10k
Ra0_1 a_drv0_1 a_in0_1 10k
Rw0_1 w_drv0_1 w_in0_1 10k
Ra1_1 a_drv1_1 a_in1_1 10k
Rw1_1 w_drv1_1 w_in1_1 10k
Ra2_1 a_drv2_1 a_in2_1 10k
Rw2_1 w_drv2_1 w_in2_1 10k
Ra3_1 a_drv3_1 a_in3_1 10k
Rw3_1 w_drv3_1 w_in3_1 10k
Ra0_2 a_drv0_2 a_in0_2 10k
Rw0_2 w_drv0_2 w_in0_2 10k
Ra1_2 a_drv1_2 a_in1_2 10k
Rw1_2 w_drv1_2 w_in1_2 10k
Ra2_2 a_drv2_2 a_in2_2 10k
Rw2_2 w_drv2_2 w_in2_2 10k
Ra3_2 a_drv3_2 a_in3_2 10k
Rw3_2 w_drv3_2 w_in3_2 10k
Ra0_3 a_drv0_3 a_in0_3 10k
Rw0_3 w_drv0_3 w_in0_3 10k
Ra1_3 a_drv1_3 a_in1_3 10k
Rw1_3 w_drv1_3 w_in1_3 10k
Ra2_3 a_drv2_3 a_in2_3 10k
Rw2_3 w_drv2_3 w_in2_3 10k
Ra3_3 a_drv3_3 a_in3_3 10k
Rw3_3 w_drv3_3 w_in3_3 10k

* row and its control
Xrow iref a_in0_0 a_in1_0 a_in2_0 a_in3_0 w_in0_0 w_in1_0 w_in2_0 w_in3_0 a_in0_1
+ a_in1_1 a_in2_1 a_in3_1 w_in0_1 w_in1_1 w_in2_1 w_in3_1 a_in0_2 a_in1_2 a_in2_2
+ a_in3_2 w_in0_2 w_in1_2 w_in2_2 w_in3_2 a_in0_3 a_in1_3 a_in2_3 a_in3_3 w_in0_3
+ w_in1_3 w_in2_3 w_in3_3 vcm_a vcm_w wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn cmp_0
+ cmp_1 cmp_2 cmp_3 vdd 0 row4
Xlogic clk rst_n cmp_0 cmp_1 cmp_2 cmp_3 wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn valid
+ load code0_0 code0_1 code0_2 code0_3 code0_4 overflow0 trim0_0 trim0_1 trim0_2 trim0_3
+ trim0_4 code1_0 code1_1 code1_2 code1_3 code1_4 overflow1 trim1_0 trim1_1 trim1_2
+ trim1_3 trim1_4 code2_0 code2_1 code2_2 code2_3 code2_4 overflow2 trim2_0 trim2_1
+ trim2_2 trim2_3 trim2_4 code3_0 code3_1 code3_2 code3_3 code3_4 overflow3 trim3_0
+ trim3_1 trim3_2 trim3_3 trim3_4 row_logic

.control
set num_threads=1
save v(valid) v(vdd) v(cmp_0) v(cmp_1) v(cmp_2) v(cmp_3) v(xrow.ramp) v(xrow.vref)
+ v(code0_0) v(code0_1) v(code0_2) v(code0_3) v(code0_4) v(overflow0) v(trim0_0)
+ v(trim0_1) v(trim0_2) v(trim0_3) v(trim0_4) v(code1_0) v(code1_1) v(code1_2)
+ v(code1_3) v(code1_4) v(overflow1) v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3)
+ v(trim1_4) v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4) v(overflow2)
+ v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3) v(trim2_4) v(code3_0) v(code3_1)
+ v(code3_2) v(code3_3) v(code3_4) v(overflow3) v(trim3_0) v(trim3_1) v(trim3_2)
+ v(trim3_3) v(trim3_4) i(vdd)
* A 100 ns step limit holds every comparator rise within 0.07 us of a run
* at 50 ns, with the same codes, in about two thirds of its time.
tran 20n 904u 0 100n

* analog power over the five conversion frames, a column
let supply_power = -v(vdd)*i(vdd)
meas tran supply_energy integ supply_power from=403.5u to=903.5u
let analog_power_per_column_uw = supply_energy/500e-6*1e6/4
print analog_power_per_column_uw
write row.raw v(valid) v(vdd) v(cmp_0) v(cmp_1) v(cmp_2) v(cmp_3) v(xrow.ramp)
+ v(xrow.vref) v(code0_0) v(code0_1) v(code0_2) v(code0_3) v(code0_4) v(overflow0)
+ v(trim0_0) v(trim0_1) v(trim0_2) v(trim0_3) v(trim0_4) v(code1_0) v(code1_1)
+ v(code1_2) v(code1_3) v(code1_4) v(overflow1) v(trim1_0) v(trim1_1) v(trim1_2)
+ v(trim1_3) v(trim1_4) v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4)
+ v(overflow2) v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3) v(trim2_4) v(code3_0)
+ v(code3_1) v(code3_2) v(code3_3) v(code3_4) v(overflow3) v(trim3_0) v(trim3_1)
+ v(trim3_2) v(trim3_3) v(trim3_4)
.endc
.end
