* Column control logic

.subckt column_logic clk rst_n cmp wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn
+ code0 code1 code2 code3 code4 valid overflow load trim0 trim1 trim2 trim3 trim4

* sample inputs at half supply
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* run the Verilated control
* The path must stay quoted, because ngspice lower-cases unquoted model text.
* Use one instance per deck, because the library keeps its state in static
* memory and a second instance would share it.
actrl [clk_d rst_n_d cmp_d]
+ [wr_a_d wr_b_d rd_a_d rd_b_d pre_d ramp_rst_d ramp_dn_d
+ code4_d code3_d code2_d code1_d code0_d valid_d overflow_d load_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d] column_ctrl
.model column_ctrl d_cosim simulation="$ROOT/build/cosim/column_ctrl.so"

* drive outputs rail to rail
aout [wr_a_d wr_b_d rd_a_d rd_b_d pre_d ramp_rst_d ramp_dn_d
+ code4_d code3_d code2_d code1_d code0_d valid_d overflow_d load_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn
+ code4 code3 code2 code1 code0 valid overflow load
+ trim4 trim3 trim2 trim1 trim0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends column_logic
