* ==============================================================================
* trim_sweep.spice  Exhaustive tank trim on the tester's criterion
* ==============================================================================

* Every code is read at 2.405, 2.4425 and 2.480 GHz, and the code whose least
* reading is greatest wins. A tie goes to the code nearer 7.5, then the lower.
.control
let best_level = -1e9
let best_code = 8
let best_distance = 100
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 3 2.405g 2.48g
  let level = vecmin(db(mag(v(outp) - v(outn))))
  let distance = abs(code - 7.5)
  if level > best_level | (level = best_level & distance < best_distance)
    let best_level = level
    let best_code = code
    let best_distance = distance
  end
  let code = code + 1
end
alterparam code = $&best_code
reset
print best_code
.endc
