* ==============================================================================
* iip3.sp  Two-tone intermodulation in high gain after trim
* ==============================================================================

.include ../cells/ophrys_tank.spice
.include fixture.spice
.include load.spice
.include trim_sweep.spice

* 50.3 mV of EMF a tone is -25 dBm available from the 100 Ohm source
.param tone_amp=50.3m

.control
set wr_singlescale
set wr_vecnames

* 100 ns to settle, then 200 ns holding 488 and 489 periods of the tones
save outp outn
tran 4p 300n 0 4p
let vout = v(outp) - v(outn)
wrdata iip3.txt vout
let tran_points = length(time)
print tran_points
.endc

.end
