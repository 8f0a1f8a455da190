* Whole column, calibration and seven conversions through both memory sets
.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice
.include $ROOT/rtl/column_logic.spice
.include $ROOT/benches/column_stimulus.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* clock and reset through a source impedance
* The clock reaches only the control's input bridge, so it has no kit buffer,
* whose fast edges cost more than half of the run's time points.
Vclk clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
* rst_n is released at 2 us. At the operating point the control's outputs
* are all low, so the ramp sits near vdd, and its nA mirrors recover in the
* three frames that the control runs before it calibrates. The calibration
* frame starts at the second clock edge after the release plus 300 us.
Vrst rst_src 0 PWL(0 0 2u 0 2.005u {vdd})
Rrst rst_src rst_pin 1k
Xrst rst_pin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

* operand writer: offset about each common mode, switched on after power-up.
* Frame 0 is the calibration frame, which writes the zero conversion into
* set A, and frames 1 to 7 convert the seven sets.
Ven en 0 PWL(0 0 1u 1)
Ba0 a_drv0 0 V=v(en)*(v(vcm_a)+v(a_src0))
Ba1 a_drv1 0 V=v(en)*(v(vcm_a)+v(a_src1))
Ba2 a_drv2 0 V=v(en)*(v(vcm_a)+v(a_src2))
Ba3 a_drv3 0 V=v(en)*(v(vcm_a)+v(a_src3))
Bw0 w_drv0 0 V=v(en)*(v(vcm_w)+v(w_src0))
Bw1 w_drv1 0 V=v(en)*(v(vcm_w)+v(w_src1))
Bw2 w_drv2 0 V=v(en)*(v(vcm_w)+v(w_src2))
Bw3 w_drv3 0 V=v(en)*(v(vcm_w)+v(w_src3))
Ra0 a_drv0 a_in0 10k
Ra1 a_drv1 a_in1 10k
Ra2 a_drv2 a_in2 10k
Ra3 a_drv3 a_in3 10k
Rw0 w_drv0 w_in0 10k
Rw1 w_drv1 w_in1 10k
Rw2 w_drv2 w_in2 10k
Rw3 w_drv3 w_in3 10k

* column and its control
Xcol iref a_in0 a_in1 a_in2 a_in3 w_in0 w_in1 w_in2 w_in3 vcm_a vcm_w
+ wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn cmp vdd 0 column
Xlogic clk rst_n cmp wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn
+ code0 code1 code2 code3 code4 valid overflow load trim0 trim1 trim2 trim3 trim4 column_logic

.control
save v(code0) v(code1) v(code2) v(code3) v(code4) v(valid) v(overflow) v(vdd) i(vdd)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(xcol.outp) v(xcol.outn) v(xcol.ramp) v(cmp) v(vcm_a) v(vcm_w)
tran 20n 1102u 0 50n

* analog power over five whole frames
let supply_power = -v(vdd)*i(vdd)
meas tran supply_energy integ supply_power from=403.5u to=903.5u
let analog_power_uw = supply_energy/500e-6*1e6
print analog_power_uw
write column.raw v(code0) v(code1) v(code2) v(code3) v(code4) v(valid) v(overflow) v(vdd)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(xcol.outp) v(xcol.outn) v(xcol.ramp) v(cmp)
.endc
.end
