* ==============================================================================
* tune.sp  Tank frequency of every code
* ==============================================================================

.include ../cells/ophrys_tank.spice
.include fixture.spice
.include load.spice

* The peak of each code comes from a 5 MHz sweep, then a parabola through three
* points 2 MHz apart around the largest reading. Every point of both sweeps has
* four significant digits in Hz, because ngspice expands $& and set to about
* that many.
.control
set wr_singlescale
set wr_vecnames
let freqs = vector(16)
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 321 1.6g 3.2g
  let gain = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))

  * Gain curve of every code, one block a code, for the datasheet
  let gain_code = 0 * gain + code
  wrdata tune_gain.txt gain_code gain
  set appendwrite

  let peak = vecmax(real(frequency) * (gain ge vecmax(gain)))
  set peak_freq = "$&peak"
  let low = peak - 2e6
  let high = peak + 2e6
  ac lin 3 $&low $&high
  let fine = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
  let curvature = fine[0] - 2 * fine[1] + fine[2]
  let freqs[code] = $peak_freq + 2e6 * (fine[0] - fine[2]) / (2 * curvature)
  let code = code + 1
end
unset appendwrite

* Span and steps
let steps = freqs[0,14] - freqs[1,15]
let span_pct = 100 * (freqs[0] - freqs[15]) / (freqs[0] + freqs[15])
let step_min_mhz = vecmin(steps) / 1e6
let step_max_mhz = vecmax(steps) / 1e6
let fc_mid_error_mhz = abs(freqs[8] - 2.4425e9) / 1e6
let f0_ghz = freqs[0] / 1e9
let f8_ghz = freqs[8] / 1e9
let f15_ghz = freqs[15] / 1e9
print span_pct step_min_mhz step_max_mhz fc_mid_error_mhz f0_ghz f8_ghz f15_ghz

* Effective capacitance of each bit, per side, from the code 0 tank
let c_code = 1 / ((2 * pi * freqs) ^ 2 * 4e-9)
let bit0_ff = (c_code[1] - c_code[0]) * 1e15
let bit1_ff = (c_code[2] - c_code[0]) * 1e15
let bit2_ff = (c_code[4] - c_code[0]) * 1e15
let bit3_ff = (c_code[8] - c_code[0]) * 1e15
print bit0_ff bit1_ff bit2_ff bit3_ff

* Departure of each bit from its binary weight, in %, against the
* least-squares LSB of the four bits, lsb_ff = (bit0 + ... + bit3) / 15
let lsb_ff = (bit0_ff + bit1_ff + bit2_ff + bit3_ff) / 15
let bit0_error_pct = 100 * (bit0_ff / lsb_ff - 1)
let bit1_error_pct = 100 * (bit1_ff / (2 * lsb_ff) - 1)
let bit2_error_pct = 100 * (bit2_ff / (4 * lsb_ff) - 1)
let bit3_error_pct = 100 * (bit3_ff / (8 * lsb_ff) - 1)
let bit_errors = vector(4)
let bit_errors[0] = abs(bit0_error_pct)
let bit_errors[1] = abs(bit1_error_pct)
let bit_errors[2] = abs(bit2_error_pct)
let bit_errors[3] = abs(bit3_error_pct)
let bit_error_max_pct = vecmax(bit_errors)
print lsb_ff bit0_error_pct bit1_error_pct bit2_error_pct bit3_error_pct bit_error_max_pct

* Tuning curve, with the code as its scale
setplot new
let code_index = vector(16)
let tank_hz = freqs
setscale code_index
wrdata tune_freqs.txt tank_hz
.endc

.end
