* Comparator rise delay on the ramp
.include $ROOT/cells/bias.spice
.include $ROOT/cells/gilbert.spice
.include $ROOT/cells/load.spice

* feed the supply and the bias reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn vdd vref vdd 0 bias

* summing lines from four idle multipliers into the loads, as the core
* gives them at zero, with the drawn core's summing-line wiring
Xg0 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xg1 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xg2 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xg3 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xl outp outn 0 load
Cwp outp 0 48f
Cwn outn 0 42f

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
save v(ramp) v(vref) v(outp) v(outn) v(out) v(half)
echo "comparator_delay: ramp through the trip point"
tran 20n 40u 0 50n

* measure from the crossing of the summing lines' difference to out at
* half the supply
let trip = v(ramp) - v(vref) - v(outp) + v(outn)
meas tran cross_s when trip=0 rise=1
meas tran out_s when v(out)=v(half) rise=1
let rise_delay_us = (out_s - cross_s)*1e6
print rise_delay_us
.endc
.end
