* ==============================================================================
* trimmed.sp  Band gain, match, noise and low gain after trim
* ==============================================================================

.include ../cells/ophrys_tank.spice
.include fixture.spice
.include load.spice
.options sparse
.include trim_sweep.spice

.control
set wr_singlescale
set wr_vecnames

* High-gain band
ac lin 16 2.405g 2.48g
let gain = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
let gain_min_db = vecmin(gain)
let gain_max_db = vecmax(gain)
print gain_min_db gain_max_db

* Differential input impedance at the pins
let current = ((v(emfp) - v(srcp)) - (v(emfn) - v(srcn))) / 100
let impedance = (v(inp) - v(inn)) / current
let zin_re = real(impedance)
let zin_im = imag(impedance)
wrdata zin.txt zin_re zin_im

* Gain and input impedance around the band, for the datasheet
ac lin 101 2.2g 2.7g
let gain_wide = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
let current = ((v(emfp) - v(srcp)) - (v(emfn) - v(srcn))) / 100
let impedance = (v(inp) - v(inn)) / current
let zin_re = real(impedance)
let zin_im = imag(impedance)
wrdata wide.txt gain_wide zin_re zin_im

* Gate drive and output balance at 2.44 GHz
ac lin 1 2.44g 2.44g
let gate_drive = mag((v(xdut.xcore.gp) - v(inp)) / v(inp))
let gain_mid_db = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
let output_cm_ratio = mag((v(outp) + v(outn)) / 2 / (v(outp) - v(outn)))
print gate_drive gain_mid_db output_cm_ratio

* Noise referred to the source EMF, with the mixer model noisy and quiet
noise v(outp, outn) vsig lin 3 2.43g 2.45g
setplot previous
wrdata noise.txt inoise_spectrum
alterparam mixer_noisy = 0
reset
noise v(outp, outn) vsig lin 3 2.43g 2.45g
setplot previous
wrdata noise_twoport.txt inoise_spectrum
alterparam mixer_noisy = 1

* Noise around the band, for the datasheet
reset
noise v(outp, outn) vsig lin 26 2.3g 2.55g
setplot previous
wrdata noise_wide.txt inoise_spectrum

* Common-mode levels at the pins in high gain
op
let input_cm_hg_v = (v(inp) + v(inn)) / 2
let output_cm_hg_v = (v(outp) + v(outn)) / 2
print input_cm_hg_v output_cm_hg_v

* Low gain at the high-gain code
alterparam hg = 0
reset
ac lin 1 2.44g 2.44g
let gain_low_db = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
print gain_low_db

* Low-gain match, noise and common-mode levels
ac lin 16 2.405g 2.48g
let current = ((v(emfp) - v(srcp)) - (v(emfn) - v(srcn))) / 100
let impedance = (v(inp) - v(inn)) / current
let zin_re = real(impedance)
let zin_im = imag(impedance)
wrdata zin_lg.txt zin_re zin_im
noise v(outp, outn) vsig lin 3 2.43g 2.45g
setplot previous
wrdata noise_lg.txt inoise_spectrum
op
let input_cm_lg_v = (v(inp) + v(inn)) / 2
let output_cm_lg_v = (v(outp) + v(outn)) / 2
print input_cm_lg_v output_cm_lg_v
.endc

.end
