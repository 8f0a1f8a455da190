* Noise of the core and the comparator

* KLU breaks .noise, so the sparse solver is set
.option sparse

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn vdd vref vdd 0 bias

* set A written and read and the precharge off, so that each read node
* follows its input
Von on 0 {vdd}
Voff off 0 0

* operands: each common mode plus a common step. The writer's resistance is
* 100M rather than 10k, so that the noise on each storage capacitor (kT/C in
* all) lies far inside the core's band, as does the sample that the write
* gate holds for a whole frame.
Vstep step 0 0
Ea a_source vcm_a step 0 1
Ew w_source vcm_w step 0 1
Ra0 a_source a_in0 100meg
Ra1 a_source a_in1 100meg
Ra2 a_source a_in2 100meg
Ra3 a_source a_in3 100meg
Rw0 w_source w_in0 100meg
Rw1 w_source w_in1 100meg
Rw2 w_source w_in2 100meg
Rw3 w_source w_in3 100meg

Xcore a_in0 a_in1 a_in2 a_in3 w_in0 w_in1 w_in2 w_in3 vcm_a vcm_w outp outn vbp vbc
+ on off off on on off off on off on vdd 0 core

* test current across the summing loads, open at dc. The noise runs of the
* core are referred to it, which gives the loads' impedance over frequency.
Itest outn outp dc 0 ac 1

* comparator on the summing load, its ramp input at vref plus the trip
* offset found below
Vtrip ramp vref dc 0 ac 1
Xcmp ramp vref outp outn cmp vbn iref vdd 0 comparator
Bhalf half 0 V=v(vdd)/2

.control
set num_threads=1
echo "noise bench: trip point, then the comparator and the core"

* find the comparator's trip point by bisection on single operating points
set low = -0.03
set high = 0.03
repeat 18
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vtrip dc = $middle
  op
  if v(cmp) > v(half)
    set high = $middle
  else
    set low = $middle
  end
end
let trip_mv = ($low + $high)/2*1000
set trip = "$&trip_mv"
alter vtrip dc = $trip/1000
print trip_mv

* Every run sweeps 1 Hz to 100 MHz, and akasha.noise integrates the whole
* sweep. The comparator runs continuously and the 1 MHz clock only samples
* its output, so the band is set by the circuit. The top lies far past the
* loads' pole (about 0.6 MHz at tt), so the core is taken over its own band,
* which overstates what the comparator's first stage (about 60 kHz) passes.
* The bottom counts flicker noise over about a second after a calibration,
* and each further decade adds about 11 uV in quadrature at tt.
*
* The last argument of each noise run adds every device's integrated share,
* which akasha.noise checks for the kit's negative thermal noise. These cells
* hold no poly resistor and no g5v0d10v5 device, and the bench's own
* resistors make thermal noise.
*
* The ramp crosses the comparator's first stage's linear range in tens of us
* and the second stage's in well under 1 us, so the decision is taken where
* stage1 passes the second stage's threshold. The comparator's noise is read
* at stage1 and referred to the input through the first stage's gain.
noise v(xcmp.stage1) vtrip dec 20 1 100meg 1
write noise_comparator_totals.raw
setplot previous
write noise_comparator.raw frequency onoise_spectrum inoise_spectrum

* run the core at zero operands
noise v(outp,outn) itest dec 20 1 100meg 1
write noise_core_totals.raw
setplot previous
write noise_core.raw frequency onoise_spectrum inoise_spectrum

* run the core at full scale, every operand 50 mV over its common mode
alter vstep dc = 0.05
noise v(outp,outn) itest dec 20 1 100meg 1
write noise_core_full_totals.raw
setplot previous
write noise_core_full.raw frequency onoise_spectrum inoise_spectrum
.endc
.end
