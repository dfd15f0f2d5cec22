* tank centres over the bank codes, wide and at q 15

.include fixture.spice
.param emf_ac=0 itest_ac=1 qcode=15

.control
let centres = vector(16)
foreach mode_value 0 1
  alterparam mode = $mode_value
  let code = 0
  while code < 16
    alterparam bank = $&code
    reset
    ac lin 451 1.7g 3.5g
    let z = mag(v(out_p) - v(out_n))
    let peak = z eq vecmax(z)
    let coarse = mean(frequency * peak) / mean(peak)
    let slope = deriv(z)
    let start = coarse - 12e6
    meas ac centre when slope=0 fall=1 from=$&start
    let centres[code] = centre
    let code = code + 1
    destroy
  end
  let f_low_ghz = vecmin(centres) / 1e9
  let f_high_ghz = vecmax(centres) / 1e9
  let steps = abs(centres[0,14] - centres[1,15])
  let step_mhz = vecmax(steps) / 1e6
  print centres
  print f_low_ghz f_high_ghz step_mhz
end
.endc
