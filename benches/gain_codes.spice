* end-to-end gain over the bank codes, wide mode, and selective mode at bank 8, q 15

.include fixture.spice
.param emf_ac=1 itest_ac=0 qcode=15

.control
* codes are set by alter on the drivers' dc values, because a reset parses the extracted netlist again
let level_high = @vbench[dc]
alter vmode dc = 0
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
  ac lin 361 1.6g 3.4g
  write gain_wide_{$&code}.raw v(out_p) v(out_n) v(emf)
  if code = 8
    let peak_gain_wide_db = vecmax(db((v(out_p) - v(out_n)) / (v(emf) / 2)))
    print peak_gain_wide_db
  end
  let code = code + 1
  destroy all
end

* the trimmed codes at tt
alter vmode dc = $&level_high
alter vbank0 dc = 0
alter vbank1 dc = 0
alter vbank2 dc = 0
alter vbank3 dc = $&level_high
ac lin 361 1.6g 3.4g
write gain_sel.raw v(out_p) v(out_n) v(emf)
destroy
.endc
