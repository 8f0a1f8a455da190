* Ramp fall against rise, the row's ramp alone
.include $ROOT/cells/bias.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/drivers_row.spice
.include $ROOT/cells/gilbert.spice
.include $ROOT/cells/load.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn iramp vref vdd 0 bias

* comparator inputs from four idle multipliers into the loads, shared by
* the four comparators
Xg0 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xg1 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xg2 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xg3 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xl outp outn 0 load

* reset until 10 us, then 36 down periods, then the rise
Vrst ramp_rst 0 PWL(0 {vdd} 10u {vdd} 10.005u 0)
Vdn ramp_dn 0 PWL(0 0 10u 0 10.005u {vdd} 46u {vdd} 46.005u 0)
Xdrv 0 0 0 0 0 ramp_rst ramp_dn write_a write_a_b write_b write_b_b
+ read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down vdd 0 drivers_row

* ramp under test, loaded by the row's four comparators and its wire
Xramp ramp vref iramp reset reset_b down vdd 0 ramp_row
Xcmp0 ramp vref outp outn cmp0 vbn iref vdd 0 comparator
Xcmp1 ramp vref outp outn cmp1 vbn iref vdd 0 comparator
Xcmp2 ramp vref outp outn cmp2 vbn iref vdd 0 comparator
Xcmp3 ramp vref outp outn cmp3 vbn iref vdd 0 comparator
Cwramp ramp 0 50f

.control
set num_threads=1
save v(ramp)
echo "ramp_row bench: reset, 36 down periods, then the rise"
tran 20n 72u 0 50n

* rise per period, twelve periods below the comparator's trip
meas tran rise_start find v(ramp) at=58u
meas tran rise_end find v(ramp) at=70u
let lsb_mv = (rise_end - rise_start)/12*1000

* fall per period against the rise, periods 4 to 22 of the fall
meas tran fall_start find v(ramp) at=14u
meas tran fall_end find v(ramp) at=32u
let fall_lsb = (fall_start - fall_end)/18*1000/lsb_mv
print lsb_mv fall_lsb
.endc
.end
