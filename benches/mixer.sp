* ==============================================================================
* mixer.sp  Mixer alone: image rejection, input impedance and power-down
* ==============================================================================

.include baseband.spice

Xmix  rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn pd vddlo 0  ophrys_mixer

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* The LNA's output without the mixer: 570 Ohm a side, DC at vdd. Small tones
* above the LO, on a 2.5 MHz grid so the 400 ns windows are coherent.
.param tone_amp=20m
Vdd     vdd   0    {vdd}
Ep      emfp  vdd  s  0   0.5
En      emfn  vdd  s  0  -0.5
Rsp     emfp  srcp  570
Rsn     emfn  rfn   570
Vip     srcp  rfp  0
Vt1     s   t1  dc 0  sin(0 {tone_amp} {lo_freq + 2.5meg})
Vt2     t1  t2  dc 0  sin(0 {tone_amp} {lo_freq + 5meg})
Vt3     t2  t3  dc 0  sin(0 {tone_amp} {lo_freq + 7.5meg})
Vt4     t3  t4  dc 0  sin(0 {tone_amp} {lo_freq + 12.5meg})
Vt5     t4  t5  dc 0  sin(0 {tone_amp} {lo_freq + 17.5meg})
Vt6     t5  0   dc 0  sin(0 {tone_amp} {lo_freq + 30meg})

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Asserted over the first window with the LO running, released at 450 ns. In
* this order no held charge decays into the power-down window.
Rpd     dpd  pd   1k
Vpd     dpd  0    pwl(0 {vdd} 450n {vdd} 451n 0)

.control
set wr_singlescale
set wr_vecnames
save rfp rfn bbip bbin bbqp bbqn i(Vip)

* 50 ns to settle, one 400 ns window with pd asserted and one running
tran 10p 900n 0
let vrf = v(rfp) - v(rfn)
let irf = i(Vip)
let vi = v(bbip) - v(bbin)
let vq = v(bbqp) - v(bbqn)
wrdata mixer.txt vrf irf vi vq
let tran_points = length(time)
print tran_points
.endc

.end
