* tank centres over the bank codes, wide and at q 15

.include fixture.spice
.param emf_ac=0 itest_ac=1 qcode=15

.control
* codes are set by alter on the drivers' dc values, because a reset parses the extracted netlist
* again and cost 0.7 s a code
let level_high = @vbench[dc]
let centres = vector(16)
foreach mode_value 0 1
  let level = level_high * $mode_value
  alter vmode dc = $&level
  let code = 0
  while code < 16
    let level = level_high * (code - 2 * floor(code / 2))
    alter vbank0 dc = $&level
    let level = level_high * (floor(code / 2) - 2 * floor(code / 4))
    alter vbank1 dc = $&level
    let level = level_high * (floor(code / 4) - 2 * floor(code / 8))
    alter vbank2 dc = $&level
    let level = level_high * floor(code / 8)
    alter vbank3 dc = $&level

    * peak in the band, then 1 MHz steps about it
    ac lin 101 1.7g 3.5g
    let z = mag(v(out_p) - v(out_n))
    let peak = z eq vecmax(z)
    let coarse = mean(frequency * peak) / mean(peak)
    let start = coarse - 20e6
    let stop = coarse + 20e6
    ac lin 41 $&start $&stop
    let z = mag(v(out_p) - v(out_n))
    let slope = deriv(z)
    meas ac centre when slope=0 fall=1
    let centres[code] = centre
    let code = code + 1
    destroy all
  end
  let f_low_ghz = vecmin(centres) / 1e9
  let f_high_ghz = vecmax(centres) / 1e9
  let steps = abs(centres[0,14] - centres[1,15])
  let step_mhz = vecmax(steps) / 1e6
  print centres
  print f_low_ghz f_high_ghz step_mhz
end
.endc
