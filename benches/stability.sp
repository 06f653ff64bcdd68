* ==============================================================================
* stability.sp  Differential two-port of the macro, both gain modes
* ==============================================================================

.include ../cells/ophrys_tank.spice
.include fixture.spice
.include load.spice
.include trim_sweep.spice

* ------------------------------------------------------------------------------
* Port currents
* ------------------------------------------------------------------------------
* A unit current into the positive pin and out of the negative one at a port
.param drive_in=0 drive_out=0
Iport1  inn   inp   dc 0  ac {drive_in}
Iport2  outn  outp  dc 0  ac {drive_out}

.control
set wr_singlescale
set wr_vecnames

* Cases: codes 0 and 15 and the trimmed code in high gain, trimmed in low gain.
* They are kept in the constants plot, which every later plot can read.
setplot const
let case_code = vector(4)
let case_hg = vector(4)
let case_code[0] = 0
let case_code[1] = 15
let case_code[2] = best_code
let case_code[3] = best_code
let case_hg[0] = 1
let case_hg[1] = 1
let case_hg[2] = 1
let case_hg[3] = 0

* The source is lifted off the input pins. The mixer input stays on the outputs,
* because the macro never runs without it.
alterparam ac_src = 0
alterparam c_couple = 1e-18

let index = 0
foreach case_file y_hg_code0.txt y_hg_code15.txt y_hg_trim.txt y_lg_trim.txt
  let this_code = case_code[index]
  let this_hg = case_hg[index]
  alterparam code = $&this_code
  alterparam hg = $&this_hg

  * Open-circuit impedances, one port driven at a time
  alterparam drive_in = 1
  alterparam drive_out = 0
  reset
  ac dec 50 0.1g 20g
  set first = $curplot
  let z11 = v(inp) - v(inn)
  let z21 = v(outp) - v(outn)
  alterparam drive_in = 0
  alterparam drive_out = 1
  reset
  ac dec 50 0.1g 20g
  let z11 = {$first}.z11
  let z21 = {$first}.z21
  let z12 = v(inp) - v(inn)
  let z22 = v(outp) - v(outn)

  * Admittances
  let det = z11 * z22 - z12 * z21
  let y11_re = real(z22 / det)
  let y11_im = imag(z22 / det)
  let y12_re = real(-z12 / det)
  let y12_im = imag(-z12 / det)
  let y21_re = real(-z21 / det)
  let y21_im = imag(-z21 / det)
  let y22_re = real(z11 / det)
  let y22_im = imag(z11 / det)
  wrdata $case_file y11_re y11_im y12_re y12_im y21_re y21_im y22_re y22_im
  let index = index + 1
end
.endc

.end
