* Column power-up with a power-on reset
.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice
.include $ROOT/rtl/column_logic.spice

* supply and reference ramped from zero in 10 us
Vdd vdd 0 PWL(0 0 10u {vdd})
Iref vdd iref PWL(0 0 10u 100n)

* clock and reset through a source impedance
* rst_n is released as vdd reaches its level, as a power-on reset would,
* and pulsed low again at 450 us for a second calibration on a settled
* column. Each calibration frame starts at the second clock edge after a
* release plus three frames, at 311.5 us and 754.5 us.
Vclk clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
Vrst rst_src 0 PWL(0 0 10u 0 10.005u {vdd} 450u {vdd} 450.005u 0 453u 0 453.005u {vdd})
Rrst rst_src rst_pin 1k
Xrst rst_pin 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

* every operand written at its common mode
Ba0 a_drv 0 V=v(vcm_a)
Bw0 w_drv 0 V=v(vcm_w)
Ra0 a_drv a_in0 10k
Ra1 a_drv a_in1 10k
Ra2 a_drv a_in2 10k
Ra3 a_drv a_in3 10k
Rw0 w_drv w_in0 10k
Rw1 w_drv w_in1 10k
Rw2 w_drv w_in2 10k
Rw3 w_drv w_in3 10k

* column and its control
Xcol iref a_in0 a_in1 a_in2 a_in3 w_in0 w_in1 w_in2 w_in3 vcm_a vcm_w
+ wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn cmp vdd 0 column
Xlogic clk rst_n cmp wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn
+ code0 code1 code2 code3 code4 valid overflow load trim0 trim1 trim2 trim3 trim4 column_logic

.control
set num_threads=1
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd) v(rst_n) v(cmp)
+ v(xcol.ramp) v(xcol.vref) v(xcol.iramp) v(vcm_a) v(vcm_w)
tran 20n 856u 0 50n uic

* trim of each calibration, read in phase 98 of its frame
let half = v(vdd)[length(v(vdd))-1]/2
meas tran on0 find v(trim0) at=409.5u
meas tran on1 find v(trim1) at=409.5u
meas tran on2 find v(trim2) at=409.5u
meas tran on3 find v(trim3) at=409.5u
meas tran on4 find v(trim4) at=409.5u
meas tran settled0 find v(trim0) at=852.5u
meas tran settled1 find v(trim1) at=852.5u
meas tran settled2 find v(trim2) at=852.5u
meas tran settled3 find v(trim3) at=852.5u
meas tran settled4 find v(trim4) at=852.5u
let power_on_trim = (on0 gt half) + 2*(on1 gt half) + 4*(on2 gt half) + 8*(on3 gt half) - 16*(on4 gt half)
let settled_trim = (settled0 gt half) + 2*(settled1 gt half) + 4*(settled2 gt half) + 8*(settled3 gt half) - 16*(settled4 gt half)
let trim_difference = abs(power_on_trim - settled_trim)
print power_on_trim settled_trim trim_difference

* comparator rise in each calibration frame, after the ramp has turned, so
* that the two calibrations compare to a fraction of an LSB
meas tran rise_power_on when v(cmp)=$&half rise=1 td=351.5u
meas tran rise_settled when v(cmp)=$&half rise=1 td=794.5u
let calibration_shift_lsb = abs((rise_power_on - 311.5u) - (rise_settled - 754.5u))/1u
print calibration_shift_lsb
.endc
.end
