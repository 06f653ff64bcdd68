* noise_source.sp  Bench balun straight into a noiseless load at -40 C

.include ../../benches/balun.spice
.temp -40

* ------------------------------------------------------------------------------
* Noiseless 50 Ohm loads on the pins
* ------------------------------------------------------------------------------
Gloadp  inp  0  inp  0  20m
Gloadn  inn  0  inn  0  20m

Vsig  s  0  dc 0  ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(inp, inn) vsig lin 3 2.43g 2.45g
setplot previous
wrdata noise_source.txt inoise_spectrum
.endc

.end
