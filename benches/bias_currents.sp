* Bias currents on the bias alone

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* ramp sink into a pfet diode's level, and the current that it draws
Vramp ramp_level 0 {vdd - 0.6}
Vsense ramp_level iramp 0

Xbias iref vbp vbc vcm_a vcm_w vbn iramp vref vdd 0 bias

.control
set num_threads=1
save v(vbp) v(vbc) v(vcm_a) v(vcm_w) v(vbn) v(vref) i(vsense)
echo "bias bench: operating point with 100 nA of reference"
op
let iramp_na = i(vsense)*1e9
let vref_mv = v(vref)*1000
let vcm_a_mv = v(vcm_a)*1000
let vcm_w_mv = v(vcm_w)*1000
let vbp_mv = v(vbp)*1000
let vbc_mv = v(vbc)*1000
let vbn_mv = v(vbn)*1000
print iramp_na vref_mv vcm_a_mv vcm_w_mv vbp_mv vbc_mv vbn_mv
.endc
.end
