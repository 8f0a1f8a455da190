* Comparator rise delay on the ramp
.include $ROOT/cells/bias.spice

* feed the supply and the bias reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn vdd vref vdd 0 bias

* hold both summing lines at vref, the core's common mode at zero
Voutp outp vref 0
Voutn outn vref 0

* start the ramp 20 mV below vref and raise it 0.73 mV each 1 us period,
* through 10k into the ramp bench's wire load
Vramp ramp_source vref PWL(0 -0.02 60u 0.0238)
Rramp ramp_source ramp 10k
Cwramp ramp 0 10f

* cascode the comparator's sink from iref, as in the column
Xcmp ramp vref outp outn out vbn iref vdd 0 comparator
Bhalf half 0 V=v(vdd)/2

.control
set num_threads=1
save v(ramp) v(vref) v(out) v(half)
echo "comparator_delay: ramp through the trip point"
tran 20n 40u 0 50n

* measure from the ideal crossing to out at half the supply
meas tran cross_s when v(ramp)=v(vref) rise=1
meas tran out_s when v(out)=v(half) rise=1
let rise_delay_us = (out_s - cross_s)*1e6
print rise_delay_us
.endc
.end
