* Edges of the line drivers into their cores
.include $ROOT/cells/bias.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/amem.spice
.include $ROOT/cells/amem_weight.spice
.include $ROOT/cells/gilbert.spice
.include $ROOT/cells/load.spice

* supply and the core's bias
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn vdd vref vdd 0 bias

* every control rises at 20 ns and falls at 120 ns, with 1 ns edges as
* from the row control's flops
Vin ctl 0 PWL(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0)

* the column's set and one core
Xdrv1 ctl ctl ctl ctl ctl ctl ctl wa1 wab1 wb1 wbb1 ra1 rab1 rb1 rbb1 pc1 pcb1 rr1 rrb1 dn1 vdd 0 drivers
Xcore1 vcm_a vcm_a vcm_a vcm_a vcm_w vcm_w vcm_w vcm_w vcm_a vcm_w op1 on1 vbp vbc
+ wa1 wab1 wb1 wbb1 ra1 rab1 rb1 rbb1 pc1 pcb1 vdd 0 core

* the row's set and four cores
Xdrv4 ctl ctl ctl ctl ctl ctl ctl wa4 wab4 wb4 wbb4 ra4 rab4 rb4 rbb4 pc4 pcb4 rr4 rrb4 dn4 vdd 0 drivers_row
Xcore40 vcm_a vcm_a vcm_a vcm_a vcm_w vcm_w vcm_w vcm_w vcm_a vcm_w op40 on40 vbp vbc
+ wa4 wab4 wb4 wbb4 ra4 rab4 rb4 rbb4 pc4 pcb4 vdd 0 core
Xcore41 vcm_a vcm_a vcm_a vcm_a vcm_w vcm_w vcm_w vcm_w vcm_a vcm_w op41 on41 vbp vbc
+ wa4 wab4 wb4 wbb4 ra4 rab4 rb4 rbb4 pc4 pcb4 vdd 0 core
Xcore42 vcm_a vcm_a vcm_a vcm_a vcm_w vcm_w vcm_w vcm_w vcm_a vcm_w op42 on42 vbp vbc
+ wa4 wab4 wb4 wbb4 ra4 rab4 rb4 rbb4 pc4 pcb4 vdd 0 core
Xcore43 vcm_a vcm_a vcm_a vcm_a vcm_w vcm_w vcm_w vcm_w vcm_a vcm_w op43 on43 vbp vbc
+ wa4 wab4 wb4 wbb4 ra4 rab4 rb4 rbb4 pc4 pcb4 vdd 0 core

* estimated wire loads of the lines across one core and across four
Cw1a wa1 0 20f
Cw1b wab1 0 20f
Cw1c pc1 0 20f
Cw1d pcb1 0 20f
Cw4a wa4 0 120f
Cw4b wab4 0 120f
Cw4c pc4 0 120f
Cw4d pcb4 0 120f

.control
set num_threads=1
save v(vdd) v(wa1) v(wab1) v(pc1) v(pcb1) v(wa4) v(wab4) v(pc4) v(pcb4)
echo "drivers_edges: one edge each way on every line"
tran 0.05n 200n

* 10 to 90% times of the write and precharge lines, both edges
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran wa1_rise trig v(wa1) val=$&low rise=1 targ v(wa1) val=$&high rise=1
meas tran wa1_fall trig v(wa1) val=$&high fall=1 targ v(wa1) val=$&low fall=1
meas tran wab1_fall trig v(wab1) val=$&high fall=1 targ v(wab1) val=$&low fall=1
meas tran wab1_rise trig v(wab1) val=$&low rise=1 targ v(wab1) val=$&high rise=1
meas tran pc1_rise trig v(pc1) val=$&low rise=1 targ v(pc1) val=$&high rise=1
meas tran pcb1_fall trig v(pcb1) val=$&high fall=1 targ v(pcb1) val=$&low fall=1
meas tran wa4_rise trig v(wa4) val=$&low rise=1 targ v(wa4) val=$&high rise=1
meas tran wa4_fall trig v(wa4) val=$&high fall=1 targ v(wa4) val=$&low fall=1
meas tran wab4_fall trig v(wab4) val=$&high fall=1 targ v(wab4) val=$&low fall=1
meas tran wab4_rise trig v(wab4) val=$&low rise=1 targ v(wab4) val=$&high rise=1
meas tran pc4_rise trig v(pc4) val=$&low rise=1 targ v(pc4) val=$&high rise=1
meas tran pcb4_fall trig v(pcb4) val=$&high fall=1 targ v(pcb4) val=$&low fall=1
let column_edge_ns = max(max(max(wa1_rise, wa1_fall), max(wab1_fall, wab1_rise)), max(pc1_rise, pcb1_fall))*1e9
let row_edge_ns = max(max(max(wa4_rise, wa4_fall), max(wab4_fall, wab4_rise)), max(pc4_rise, pcb4_fall))*1e9
print column_edge_ns row_edge_ns
.endc
.end
