* Output offset of the core and comparator
.include $ROOT/cells/core.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias iref vbp vbc vcm_a vcm_w vbn iramp vref vdd 0 bias

* every gate of the core closed and its inputs on the common modes, so that
* each operand sits exactly at common mode and no node floats
Von on 0 {vdd}
Voff off 0 0
Xcore vcm_a vcm_a vcm_a vcm_a vcm_w vcm_w vcm_w vcm_w vcm_a vcm_w outp outn vbp vbc
+ on off on off on off on off on off vdd 0 core

* comparator on the ramp, whose reset level is moved about vref for the
* trip point and then released for this sample's LSB. Vsweep is the bench's
* test source, and it is set to 0 V for the LSB.
Vsweep vref_moved vref 0
Vreset reset 0 PWL(0 {vdd} 2u {vdd} 2.01u 0)
Vreset_b reset_b 0 PWL(0 0 2u 0 2.01u {vdd})
Xramp ramp vref_moved iramp reset reset_b off vdd 0 ramp
Xcmp ramp vref outp outn cmp vbn iref vdd 0 comparator
Bhalf half 0 V=v(vdd)/2

.control
* trip point of the comparator against the summing load, by bisection.
* A swept dc analysis restarts gmin stepping at every point once mismatch is
* on, which makes a fine sweep take minutes, so single operating points are used.
op
let core_offset_mv = (v(outp) - v(outn))*1000
print core_offset_mv
set low = -0.03
set high = 0.03
repeat 18
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vsweep dc = $middle
  op
  if v(cmp) > v(half)
    set high = $middle
  else
    set low = $middle
  end
end
let offset_mv = ($low + $high)/2*1000
set offset = "$&offset_mv"
print offset_mv

* LSB: the ramp's rise in one clock period
alter vsweep dc = 0
tran 20n 14u
meas tran ramp_early find v(ramp) at=4u
meas tran ramp_late find v(ramp) at=12u
let lsb_mv = (ramp_late - ramp_early)/8*1000
let offset_lsb = $offset/lsb_mv
print lsb_mv offset_lsb
.endc
.end
