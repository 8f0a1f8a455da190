* Droop of a stored operand
.include $ROOT/cells/amem.spice
.include $ROOT/cells/amem_weight.spice
.include $ROOT/cells/gilbert.spice
.include $ROOT/cells/load.spice

* ngspice's default gmin of 1e-12 puts about 1 pA/V across every junction,
* more than the real leakage, so it is lowered here.
* Gear integration is used, because the trapezoidal rule rings on the held
* read nodes by up to 0.3 mV peak to peak at the start of reading, which is
* more than the droop itself.
.option gmin=1e-15 method=gear

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn vdd vref vdd 0 bias

* writer: +50 mV about each common mode, then -50 mV while the operand is held
Ven en 0 PWL(0 0 1u 1)
Vstep step 0 PWL(0 0.05 13u 0.05 13.1u -0.05)
Bwa wa_src 0 V=v(en)*(v(vcm_a)+v(step))
Bww ww_src 0 V=v(en)*(v(vcm_w)+v(step))
Rwa wa_src a_in 10k
Rww ww_src w_in 10k

* controls: write set A, precharge, then read set A for the rest of the run
Vwr_a wr_a 0 PWL(0 0 2u 0 2.01u {vdd} 12u {vdd} 12.01u 0)
Vwr_b wr_b 0 0
Vrd_a rd_a 0 PWL(0 0 14.5u 0 14.51u {vdd})
Vrd_b rd_b 0 0
Vpre pre 0 PWL(0 0 12.5u 0 12.51u {vdd} 13.5u {vdd} 13.51u 0)
Vrr rr 0 0
Vdn dn 0 0
Xdrv wr_a wr_b rd_a rd_b pre rr dn write_a write_a_b write_b write_b_b
+ read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down vdd 0 drivers

* one activation and one weight memory, loaded by their multiplier
Xma a_in a vcm_a write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd 0 amem
Xmw w_in w vcm_w write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd 0 amem_weight
Xg a vcm_a w vcm_w outp outn vbp vbc vdd gilbert
Xl outp outn 0 load
* wire loads of the drawn core's read nodes, from its extraction
Cwa a 0 13f
Cww w 0 10f

.control
set num_threads=1
save v(a) v(w) v(vcm_a) v(vcm_w)
tran 20n 120u 0 100n

* held operands over 100 us of reading
meas tran a_start find v(a) at=15.5u
meas tran a_end find v(a) at=115.5u
meas tran w_start find v(w) at=15.5u
meas tran w_end find v(w) at=115.5u
meas tran a_ref find v(vcm_a) at=115.5u
meas tran w_ref find v(vcm_w) at=115.5u
let droop_a = abs(a_end - a_start)*1000
let droop_w = abs(w_end - w_start)*1000
let stored_a_mv = (a_end - a_ref)*1000
let stored_w_mv = (w_end - w_ref)*1000
let droop_mv = max(droop_a, droop_w)
print droop_a droop_w stored_a_mv stored_w_mv droop_mv
write droop.raw v(a) v(w) v(vcm_a) v(vcm_w)
.endc
.end
