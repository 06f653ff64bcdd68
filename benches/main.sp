* ==============================================================================
* main.sp  Supply ramp, gain modes and power-down in the time domain
* ==============================================================================

.include ../cells/ophrys_tank.spice
.include macro.spice
.include load.spice
.include settings.spice
.include trim_sweep.spice

* The default truncation tolerance reads the -40 dBm window up to 0.65 dB
* under the AC gain, and the -20 dBm window less so, which shows as a false
* expansion of 1.1 dB in low gain at ss_hot.
.options trtol=0.05

* ------------------------------------------------------------------------------
* Supply and modes
* ------------------------------------------------------------------------------
* The trim runs with the supply up. The supply then ramps over 20 us with pd low. hg falls at 21.1 us, pd is asserted
* from 22.3 to 24.3 us with hg high again, and the macro restarts.
Vdd     vdd      0  pwl(0 {vdd*ramp_from}  20u {vdd})
.param ramp_from=1
Vhgw    hg_wave  0  pwl(0 1  21.1u 1  21.1001u 0  22.3u 0  22.3001u 1)
Vpdw    pd_wave  0  pwl(0 0  22.3u 0  22.3001u 1  24.3u 1  24.3001u 0)
Bhg     d_hg     0  v = v(vdd) * v(hg_wave)
Bpd     d_pd     0  v = v(vdd) * v(pd_wave)

* ------------------------------------------------------------------------------
* Gated tone
* ------------------------------------------------------------------------------
* 8.94 mV of EMF is -40 dBm available, 89.4 mV is -20 dBm. Edges of 2 ns keep
* the step bounded outside the windows. The -20 dBm window is read 130 ns
* after its start, because the pair's DC levels shift with the large swing
* and take about 100 ns to settle.
.param small=8.94m large=89.4m
Vamp    tone_amp  0  pwl(0 0  21.000u 0  21.002u {small}  21.060u {small}  21.062u 0
+                           21.800u 0  21.802u {small}  21.860u {small}  21.862u 0
+                           21.900u 0  21.902u {large}  22.060u {large}  22.062u 0
+                           25.800u 0  25.802u {small}  25.860u {small}  25.862u 0)
Vsig    s       s_tone  dc 0  ac 1
Bsig    s_tone  0       v = v(tone_amp) * sin(2 * pi * 2.44e9 * time)

.control
set wr_singlescale
set wr_vecnames
alterparam ramp_from = 0
reset
save outp outn inp inn vdd vdd#branch
tran 10p 25.9u 0 1n

* Gain in each window, from its last 30 ns
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
meas tran out_hg    pp vout from=21.030u to=21.060u
meas tran in_hg     pp vin   from=21.030u to=21.060u
meas tran out_lg    pp vout from=21.830u to=21.860u
meas tran in_lg     pp vin   from=21.830u to=21.860u
meas tran out_big   pp vout from=22.030u to=22.060u
meas tran in_big    pp vin   from=22.030u to=22.060u
meas tran out_again pp vout from=25.830u to=25.860u
meas tran in_again  pp vin   from=25.830u to=25.860u
let gain_hg_db = db(out_hg / in_hg)
let gain_lg_db = db(out_lg / in_lg)
let restart_gain_db = db(out_again / in_again)

* Low-gain compression at -20 dBm against -40 dBm, from the source EMF
let lg_compression_db = db(out_lg / 8.94m) - db(out_big / 89.4m)

* Supply in high gain before the first tone, in low gain after its settling
* and before its tone, and settled in power-down
meas tran supply_hg avg i(vdd) from=20.9u to=21.0u
meas tran supply_lg avg i(vdd) from=21.70u to=21.80u
meas tran supply_pd avg i(vdd) from=24.0u to=24.3u
let power_hg_mw = -supply_hg * v(vdd)[length(time) - 1] * 1e3
let power_lg_mw = -supply_lg * v(vdd)[length(time) - 1] * 1e3
let pd_current_ua = -supply_pd * 1e6

* Supply current for the settling after hg falls and after pd is released
let supply = -i(vdd)
wrdata main_supply.txt supply

let tran_points = length(time)
print gain_hg_db gain_lg_db lg_compression_db restart_gain_db power_hg_mw power_lg_mw pd_current_ua tran_points
.endc

.end
