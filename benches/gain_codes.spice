* end-to-end gain over the bank codes, wide mode, and selective mode at bank 8, q 15

.include fixture.spice
.param emf_ac=1 itest_ac=0 qcode=15

.control
alterparam mode = 0
let code = 0
while code < 16
  alterparam bank = $&code
  reset
  ac lin 361 1.6g 3.4g
  write gain_wide_{$&code}.raw v(out_p) v(out_n) v(emf)
  if code = 8
    let peak_gain_wide_db = vecmax(db((v(out_p) - v(out_n)) / (v(emf) / 2)))
    print peak_gain_wide_db
  end
  let code = code + 1
  destroy
end

* the trimmed codes at tt
alterparam mode = 1
alterparam bank = 8
alterparam qcode = 15
reset
ac lin 361 1.6g 3.4g
write gain_sel.raw v(out_p) v(out_n) v(emf)
destroy
.endc
