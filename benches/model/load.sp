* Summing loads of the core, DC
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp_bias vbc vcm_a vcm_w vbn vdd vref vdd 0 bias

* tails off, so that each load carries only the test current
Vtails vbp vdd 0
Von on 0 {vdd}
Voff off 0 0
Ip vdd outp 12n
In vdd outn 12n

Xcore vcm_a vcm_a vcm_a vcm_a vcm_w vcm_w vcm_w vcm_w vcm_a vcm_w outp outn vbp vbc
+ on off on off on off on off off on vdd 0 core

* estimated wire loads of the column
Cwvbp vbp 0 20f
Cwvbc vbc 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* sweep across the 80 to 130 nA that each side carries in use
echo "load: current swept into each side"
dc ip 20n 200n 2n
wrdata load_p.txt v(outp)
dc in 20n 200n 2n
wrdata load_n.txt v(outn)
.endc
.end
