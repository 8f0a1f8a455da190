* Comparator offset against the summing load, DC
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn iramp vref vdd 0 bias

* core at zero operands for the comparator's common mode
Von on 0 {vdd}
Voff off 0 0
Xcore vcm_a vcm_a vcm_a vcm_a vcm_w vcm_w vcm_w vcm_w vcm_a vcm_w outp outn vbp vbc
+ on off on off on off on off off on vdd 0 core

* test input on the ramp pair: vref plus the summing load's difference plus
* the swept offset, in series and through 10k, as the offset bench moves the
* ramp's reset level
Vdiff swept vref 0
Esum inp_source swept outp outn 1
Rinp inp_source inp 10k
Xcmp inp vref outp outn cmp vbn iref vdd 0 comparator

* estimated wire loads of the column
Cwramp inp 0 10f
Cwvbp vbp 0 20f
Cwvbc vbc 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "comparator: input swept through its trip point"
dc vdiff -0.002 0.002 0.00001
wrdata comparator.txt v(cmp) v(vdd)
.endc
.end
