* ==============================================================================
* mixer.sp  Mixer alone: image rejection, input impedance and power-down
* ==============================================================================

.include baseband.spice

Xmix  rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn pd vddlo 0  ophrys_mixer

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* The LNA's output without the mixer: 570 Ohm a side, DC at vdd. Small tones
* above the LO, on a 1.25 MHz grid, so the 800 ns running window is coherent
* and the 400 ns power-down window holds whole periods of the 7.5 MHz tone.
.param tone_amp=20m
Vdd     vdd   0    {vdd}
Ep      emfp  vdd  s  0   0.5
En      emfn  vdd  s  0  -0.5
Rsp     emfp  srcp  570
Rsn     emfn  rfn   570
Vip     srcp  rfp  0
Vt0     s   t0  dc 0  sin(0 {tone_amp} {lo_freq + 1.25meg})
Vt1     t0  t1  dc 0  sin(0 {tone_amp} {lo_freq + 2.5meg})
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
save rfp rfn bbip bbin bbqp bbqn i(Vip) xmix.g0 vdd

* 50 ns to settle, a 400 ns window with pd asserted and an 800 ns one running
tran 10p 1300n 0
let vrf = v(rfp) - v(rfn)
let irf = i(Vip)
let vi = v(bbip) - v(bbin)
let vq = v(bbqp) - v(bbqn)
wrdata mixer.txt vrf irf vi vq
let tran_points = length(time)
print tran_points

* Switch gate of phase 0 in the running window (its 200th pulse, about
* 530 ns), edges from 10 to 90 %. Each edge is found from its half-swing
* crossing, because the other phases kick the low gate past 10 % at ss_hot.
let low = 0.1 * v(vdd)[0]
let half = 0.5 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran lo_up WHEN v(xmix.g0)=$&half RISE=200
meas tran lo_down WHEN v(xmix.g0)=$&half FALL=1 TD=$&lo_up
let lo_up_from = lo_up - 60e-12
let lo_down_from = lo_down - 60e-12
meas tran lo_up_low WHEN v(xmix.g0)=$&low RISE=1 TD=$&lo_up_from
meas tran lo_up_high WHEN v(xmix.g0)=$&high RISE=1 TD=$&lo_up_from
meas tran lo_down_high WHEN v(xmix.g0)=$&high FALL=1 TD=$&lo_down_from
meas tran lo_down_low WHEN v(xmix.g0)=$&low FALL=1 TD=$&lo_down_from
let lo_rise = lo_up_high - lo_up_low
let lo_fall = lo_down_low - lo_down_high
let lo_width = lo_down - lo_up
let lo_rise_ps = lo_rise * 1e12
let lo_fall_ps = lo_fall * 1e12
let lo_duty_pct = 100 * lo_width * 2.4325e9
print lo_rise_ps lo_fall_ps lo_duty_pct
.endc

.end
