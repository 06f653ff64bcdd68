* noise_quiet.sp  Bench balun into 50 Ohm loads, quiet and noisy, at 85 C

.include ../../benches/balun.spice
.temp 85

* ------------------------------------------------------------------------------
* 50 Ohm loads on the pins
* ------------------------------------------------------------------------------
.param load_noisy=0
Rloadp  inp  0  50  noisy={load_noisy}
Rloadn  inn  0  50  noisy={load_noisy}

Vsig  s  0  dc 0  ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(inp, inn) vsig lin 3 2.43g 2.45g
setplot previous
wrdata noise_quiet.txt inoise_spectrum

alterparam load_noisy=1
reset
noise v(inp, inn) vsig lin 3 2.43g 2.45g
setplot previous
wrdata noise_loud.txt inoise_spectrum
.endc

.end
