* Two-tone intermodulation of one multiplier
.include $ROOT/cells/gilbert.spice
.include $ROOT/cells/load.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn vdd vref vdd 0 bias

* 2.5 kHz coefficient and 20 kHz activation, 40 mV peak
Bw w_src 0 V=v(vcm_w)+0.04*sin(2*pi*2.5e3*time)
Ba a_src 0 V=v(vcm_a)+0.04*sin(2*pi*20e3*time)
Rw w_src w 10k
Ra a_src a 10k

* the multiplier under test; the other three sit at zero, as in the core
Xg0 a vcm_a w vcm_w outp outn vbp vbc vdd gilbert
Xg1 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xg2 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xg3 vcm_a vcm_a vcm_w vcm_w outp outn vbp vbc vdd gilbert
Xl outp outn 0 load
* wire loads of the drawn core's summing lines, from its extraction
Cwp outp 0 48f
Cwn outn 0 42f

* next stage: the comparator on the summing load, its ramp input held at vref
Xcmp vref vref outp outn cmp vbn iref vdd 0 comparator

.control
tran 0.1u 500u 0 0.1u
write intermod.raw v(outp) v(outn)
.endc
.end
