* Compute-in-memory column
.subckt column iref a_in0 a_in1 a_in2 a_in3 w_in0 w_in1 w_in2 w_in3 vcm_a vcm_w
+ wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn cmp vdd vss

* bias
Xbias iref vbp vbc vcm_a vcm_w vbn iramp vref vdd vss bias

* multiply-accumulate core
Xcore a_in0 a_in1 a_in2 a_in3 w_in0 w_in1 w_in2 w_in3 vcm_a vcm_w outp outn vbp vbc
+ write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss core

* converter
Xramp ramp vref iramp reset reset_b down vdd vss ramp
Xcmp ramp vref outp outn cmp vbn iref vdd vss comparator

* control drivers
Xdrv wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn write_a write_a_b write_b write_b_b
+ read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down vdd vss drivers

.ends column
