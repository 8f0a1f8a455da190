* Column power-up and calibration after reset
.include $ROOT/cells/core.spice
.include $ROOT/cells/column.spice
.include $ROOT/rtl/column_logic.spice

* supply and reference ramped from zero in 10 us
Vdd vdd 0 PWL(0 0 10u {vdd})
Iref vdd iref PWL(0 0 10u 100n)

* clock and reset through a source impedance and a kit buffer
* rst_n is released hold_us after the supply is valid, then pulsed low for
* 3 us every 101 us, so the k-th calibration frame starts hold_us + 101 k us
* after power-up, as if reset had been held that long.
.param hold_us = 10
Vclk clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk_pin 1k
Xclk clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
Vrst rst_src 0 PULSE(0 {vdd} {(10 + hold_us)*1u} 5n 5n 98u 101u)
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
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd) v(rst_n)
+ v(xcol.ramp) v(xcol.outn) v(xcol.iramp) v(vcm_a) v(vcm_w)
tran 20n 900u 0 50n uic

* trim after each calibration frame, read 95 us after its reset release
let half = v(vdd)[length(v(vdd))-1]/2
meas tran release when v(rst_n)=$&half rise=1
let frame = 0
repeat 8
  let read_time = release + frame*101e-6 + 95e-6
  let held_us = floor((release - 10e-6 + frame*101e-6)*1e6 + 0.5)
  meas tran bit0 find v(trim0) at=$&read_time
  meas tran bit1 find v(trim1) at=$&read_time
  meas tran bit2 find v(trim2) at=$&read_time
  meas tran bit3 find v(trim3) at=$&read_time
  meas tran bit4 find v(trim4) at=$&read_time
  let trim = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) - 16*(bit4 gt half)
  echo "reset held $&held_us us after the supply: trim $&trim"
  let frame = frame + 1
end
let settled_trim = trim
print settled_trim
.endc
.end
