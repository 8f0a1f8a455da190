* Full-scale output of the core
.include $ROOT/cells/bias.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn vdd vref vdd 0 bias

* both sets written and read and the precharge off, so that each read node
* follows its input
Von on 0 {vdd}
Voff off 0 0

* operands: each common mode plus a common step, written through 10k.
* Linear sources are used, because with behavioural ones the second
* operating point settled with both common modes above vdd.
Vstep step 0 0
Ea a_source vcm_a step 0 1
Ew w_source vcm_w step 0 1
Ra0 a_source a_in0 10k
Ra1 a_source a_in1 10k
Ra2 a_source a_in2 10k
Ra3 a_source a_in3 10k
Rw0 w_source w_in0 10k
Rw1 w_source w_in1 10k
Rw2 w_source w_in2 10k
Rw3 w_source w_in3 10k

Xcore a_in0 a_in1 a_in2 a_in3 w_in0 w_in1 w_in2 w_in3 vcm_a vcm_w outp outn vbp vbc
+ on off on off on off on off off on vdd 0 core

.control
* operands at zero, then every activation and weight at +50 mV. Each op
* makes a new plot, so the first difference is carried in a variable.
op
let zero_mv = (v(outp) - v(outn))*1000
set zero = "$&zero_mv"
print zero_mv
alter vstep dc = 0.05
op
let ones_mv = (v(outp) - v(outn))*1000
let core_full_scale_mv = ones_mv - $zero
print ones_mv core_full_scale_mv
.endc
.end
