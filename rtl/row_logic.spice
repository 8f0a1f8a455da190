* Row control logic

.subckt row_logic clk rst_n cmp0 cmp1 cmp2 cmp3 wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn
+ valid load
+ code0_0 code0_1 code0_2 code0_3 code0_4 overflow0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4
+ code1_0 code1_1 code1_2 code1_3 code1_4 overflow1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4 overflow2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 overflow3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4

* sample inputs at half supply
ain [clk rst_n cmp0 cmp1 cmp2 cmp3] [clk_d rst_n_d cmp0_d cmp1_d cmp2_d cmp3_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* run the Verilated control
* The path must stay quoted, because ngspice lower-cases unquoted model text.
* Use one instance per deck, because the library keeps its state in static
* memory and a second instance would share it.
actrl [clk_d rst_n_d cmp0_d cmp1_d cmp2_d cmp3_d]
+ [wr_a_d wr_b_d rd_a_d rd_b_d pre_d ramp_rst_d ramp_dn_d valid_d load_d
+ code0_4_d code0_3_d code0_2_d code0_1_d code0_0_d overflow0_d trim0_4_d trim0_3_d trim0_2_d trim0_1_d trim0_0_d
+ code1_4_d code1_3_d code1_2_d code1_1_d code1_0_d overflow1_d trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d
+ code2_4_d code2_3_d code2_2_d code2_1_d code2_0_d overflow2_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d
+ code3_4_d code3_3_d code3_2_d code3_1_d code3_0_d overflow3_d trim3_4_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d] row_ctrl
.model row_ctrl d_cosim simulation="$ROOT/build/cosim/row_ctrl.so"

* drive outputs rail to rail
aout [wr_a_d wr_b_d rd_a_d rd_b_d pre_d ramp_rst_d ramp_dn_d valid_d load_d
+ code0_4_d code0_3_d code0_2_d code0_1_d code0_0_d overflow0_d trim0_4_d trim0_3_d trim0_2_d trim0_1_d trim0_0_d
+ code1_4_d code1_3_d code1_2_d code1_1_d code1_0_d overflow1_d trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d
+ code2_4_d code2_3_d code2_2_d code2_1_d code2_0_d overflow2_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d
+ code3_4_d code3_3_d code3_2_d code3_1_d code3_0_d overflow3_d trim3_4_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d]
+ [wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn valid load
+ code0_4 code0_3 code0_2 code0_1 code0_0 overflow0 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ code1_4 code1_3 code1_2 code1_1 code1_0 overflow1 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ code2_4 code2_3 code2_2 code2_1 code2_0 overflow2 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ code3_4 code3_3 code3_2 code3_1 code3_0 overflow3 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends row_logic
