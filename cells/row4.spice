* Row of four columns on one ramp
.subckt row4 iref a_in0_0 a_in1_0 a_in2_0 a_in3_0 w_in0_0 w_in1_0 w_in2_0 w_in3_0
+ a_in0_1 a_in1_1 a_in2_1 a_in3_1 w_in0_1 w_in1_1 w_in2_1 w_in3_1 a_in0_2 a_in1_2
+ a_in2_2 a_in3_2 w_in0_2 w_in1_2 w_in2_2 w_in3_2 a_in0_3 a_in1_3 a_in2_3 a_in3_3
+ w_in0_3 w_in1_3 w_in2_3 w_in3_3 vcm_a vcm_w wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn
+ cmp_0 cmp_1 cmp_2 cmp_3 vdd vss

* bias, shared
Xbias iref vbp vbc vcm_a vcm_w vbn iramp vref vdd vss bias

* multiply-accumulate cores
Xcore0 a_in0_0 a_in1_0 a_in2_0 a_in3_0 w_in0_0 w_in1_0 w_in2_0 w_in3_0 vcm_a vcm_w outp_0 outn_0 vbp vbc
+ write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss core
Xcore1 a_in0_1 a_in1_1 a_in2_1 a_in3_1 w_in0_1 w_in1_1 w_in2_1 w_in3_1 vcm_a vcm_w outp_1 outn_1 vbp vbc
+ write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss core
Xcore2 a_in0_2 a_in1_2 a_in2_2 a_in3_2 w_in0_2 w_in1_2 w_in2_2 w_in3_2 vcm_a vcm_w outp_2 outn_2 vbp vbc
+ write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss core
Xcore3 a_in0_3 a_in1_3 a_in2_3 a_in3_3 w_in0_3 w_in1_3 w_in2_3 w_in3_3 vcm_a vcm_w outp_3 outn_3 vbp vbc
+ write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss core

* one ramp for the row
Xramp ramp vref iramp reset reset_b down vdd vss ramp_row

* comparators, one a column
Xcmp0 ramp vref outp_0 outn_0 cmp_0 vbn iref vdd vss comparator
Xcmp1 ramp vref outp_1 outn_1 cmp_1 vbn iref vdd vss comparator
Xcmp2 ramp vref outp_2 outn_2 cmp_2 vbn iref vdd vss comparator
Xcmp3 ramp vref outp_3 outn_3 cmp_3 vbn iref vdd vss comparator

* control drivers, one set for the row
Xdrv wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn write_a write_a_b write_b write_b_b
+ read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down vdd vss drivers_row

.ends row4
