* Ramp fall and rise
.include $ROOT/cells/gilbert.spice
.include $ROOT/cells/load.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn iramp vref vdd 0 bias

* reset level from four idle multipliers into the loads, as in the column
Xg0 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xg1 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xg2 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xg3 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xl outp outn 0 load
* wire loads of the drawn core's summing lines, from its extraction
Cwp outp 0 48f
Cwn outn 0 42f

* controls through the kit drivers, reset until 10 us and then a fall of 36
* periods, ten more than the column's, so that the sink is seen down to about
* 45 mV below vref
Vrst ramp_rst 0 PWL(0 {vdd} 10u {vdd} 10.005u 0)
Vdn ramp_dn 0 PWL(0 0 10u 0 10.005u {vdd} 46u {vdd} 46.005u 0)
Xdrv 0 0 0 0 0 ramp_rst ramp_dn write_a write_a_b write_b write_b_b
+ read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down vdd 0 drivers

* ramp, loaded by the comparator as in the column
Xramp ramp vref iramp reset reset_b down vdd 0 ramp
Xcmp ramp vref outp outn cmp vbn iref vdd 0 comparator
Cwramp ramp 0 10f

.control
set num_threads=1
save v(ramp) v(vref)
echo "ramp bench: reset, 36 periods of fall, then the rise"
tran 20n 128u 0 50n

* rise per period, twelve periods below the comparator's trip
meas tran rise_start find v(ramp) at=58u
meas tran rise_end find v(ramp) at=70u
let lsb_mv = (rise_end - rise_start)/12*1000

* fall per period against the rise, periods 4 to 22 of the fall
meas tran fall_start find v(ramp) at=14u
meas tran fall_end find v(ramp) at=32u
let fall_lsb = (fall_start - fall_end)/18*1000/lsb_mv

* depth after the column's 26 periods
meas tran vref_v find v(vref) at=36u
meas tran ramp_26 find v(ramp) at=36u
let depth_lsb = (vref_v - ramp_26)*1000/lsb_mv

* slopes at the ends of the range, about 45 mV below and 50 mV above vref
meas tran low_start find v(ramp) at=39u
meas tran low_end find v(ramp) at=46u
let bottom_fall_lsb = (low_start - low_end)/7*1000/lsb_mv
meas tran high_start find v(ramp) at=116u
meas tran high_end find v(ramp) at=126u
let top_rise_lsb = (high_end - high_start)/10*1000/lsb_mv
let top_mv = (high_end - vref_v)*1000
let bottom_mv = (vref_v - low_end)*1000
print lsb_mv fall_lsb depth_lsb bottom_fall_lsb bottom_mv top_rise_lsb top_mv
.endc
.end
