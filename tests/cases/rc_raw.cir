RC raw file case, written by ngspice -b rc_raw.cir
* The test session copies this deck into build/test_cases and runs it there

V1 a 0 PULSE(0 1 1u 10n 10n 5u 20u)
R1 a b 1k
C1 b 0 1n

.control
set num_threads=1
tran 0.2u 10u
write rc_binary.raw v(a) v(b)
set filetype=ascii
write rc_ascii.raw v(a) v(b)
.endc
.end
