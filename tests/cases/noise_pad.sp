* noise_pad.sp  Matched 6 dB pad behind the bench balun at 85 C

.include ../../benches/balun.spice
.temp 85

* ------------------------------------------------------------------------------
* Pad, a T section a side for 50 Ohm
* ------------------------------------------------------------------------------
Rpad1p  inp   midp  16.667
Rpad2p  midp  outp  16.667
Rpad3p  midp  0     66.667
Rpad1n  inn   midn  16.667
Rpad2n  midn  outn  16.667
Rpad3n  midn  0     66.667

* ------------------------------------------------------------------------------
* Noiseless 50 Ohm loads
* ------------------------------------------------------------------------------
* A conductance from a controlled source, so the load adds no noise of its own
Gloadp  outp  0  outp  0  20m
Gloadn  outn  0  outn  0  20m

Vsig  s  0  dc 0  ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vsig lin 3 2.43g 2.45g
setplot previous
wrdata noise_pad.txt inoise_spectrum
.endc

.end
