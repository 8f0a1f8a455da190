* Analog supply power of each block over one frame
.include $ROOT/cells/core.spice

* one supply, split by a 0 V source for each block and the reference
Vdd vdd 0 {vdd}
Vref vdd vdd_ref 0
Vbias vdd vdd_bias 0
Vcore vdd vdd_core 0
Vramp vdd vdd_ramp 0
Vcmp vdd vdd_cmp 0
Vdrv vdd vdd_drv 0
Iref vdd_ref iref 100n

* controls of one frame at the column's phases, phase 0 at 10.5 us: pre in
* phase 0, set A read in 2 to 98, the ramp reset outside 10 to 92, its fall
* in 10 to 35, set B written in 61 to 95
Vpre pre 0 PWL(0 {vdd} 11.5u {vdd} 11.505u 0)
Vrd_a rd_a 0 PWL(0 0 12.5u 0 12.505u {vdd} 108.5u {vdd} 108.505u 0)
Vrst ramp_rst 0 PWL(0 {vdd} 20.5u {vdd} 20.505u 0 103.5u 0 103.505u {vdd})
Vdn ramp_dn 0 PWL(0 0 20.5u 0 20.505u {vdd} 46.5u {vdd} 46.505u 0)
Vwr_b wr_b 0 PWL(0 0 71.5u 0 71.505u {vdd} 106.5u {vdd} 106.505u 0)
Voff off 0 0

* the column's blocks, operands at their common modes
Xbias iref vbp vbc vcm_a vcm_w vbn iramp vref vdd_bias 0 bias
Xcore vcm_a vcm_a vcm_a vcm_a vcm_w vcm_w vcm_w vcm_w vcm_a vcm_w outp outn vbp vbc
+ write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd_core 0 core
Xramp ramp vref iramp reset reset_b down vdd_ramp 0 ramp
Xcmp ramp vref outp outn cmp vbn iref vdd_cmp 0 comparator
Xdrv off wr_b rd_a off pre ramp_rst ramp_dn write_a write_a_b write_b write_b_b
+ read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down vdd_drv 0 drivers
Cwramp ramp 0 10f

* estimated wire loads of the column
.include $ROOT/benches/wire_loads.spice

.control
set num_threads=1
save i(vref) i(vbias) i(vcore) i(vramp) i(vcmp) i(vdrv) v(vdd)
tran 20n 110.5u 0 50n
meas tran ref_charge integ i(vref) from=10.5u to=110.5u
meas tran bias_charge integ i(vbias) from=10.5u to=110.5u
meas tran core_charge integ i(vcore) from=10.5u to=110.5u
meas tran ramp_charge integ i(vramp) from=10.5u to=110.5u
meas tran cmp_charge integ i(vcmp) from=10.5u to=110.5u
meas tran drv_charge integ i(vdrv) from=10.5u to=110.5u
meas tran supply find v(vdd) at=50u
let reference_uw = ref_charge/100e-6*supply*1e6
let bias_uw = bias_charge/100e-6*supply*1e6
let core_uw = core_charge/100e-6*supply*1e6
let ramp_uw = ramp_charge/100e-6*supply*1e6
let comparator_uw = cmp_charge/100e-6*supply*1e6
let drivers_uw = drv_charge/100e-6*supply*1e6
let total_uw = reference_uw + bias_uw + core_uw + ramp_uw + comparator_uw + drivers_uw
print reference_uw bias_uw core_uw ramp_uw comparator_uw drivers_uw total_uw
.endc
.end
