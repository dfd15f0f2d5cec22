* replica bank against the main bank, differential admittance over the 16 bank codes at 2.4 GHz

.param code=0

Vsupply vdd 0 {vdd}
Vbank0 bank0 0 {vdd * (code - 2 * floor(code / 2))}
Vbank1 bank1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vbank2 bank2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vbank3 bank3 0 {vdd * floor(code / 8)}

Xmain main_p main_n bank0 bank1 bank2 bank3 vdd 0 dorq_cap_bank
Xreplica rep_p rep_n bank0 bank1 bank2 bank3 vdd 0 dorq_replica_bank

* tank nodes held at vdd, as the coils' centre taps do
Rmain_p main_p vdd 1meg
Rmain_n main_n vdd 1meg
Rrep_p rep_p vdd 1meg
Rrep_n rep_n vdd 1meg

Imain main_n main_p dc 0 ac 1
Irep rep_n rep_p dc 0 ac 1

.control
set num_threads=1
let omega = 2 * pi * 2.4e9
let ratio = 6 / 11
let c_main = vector(16)
let c_rep = vector(16)
let g_main = vector(16)
let g_rep = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  ac lin 1 2.4g 2.4g
  let y_main = 1 / (v(main_p) - v(main_n))
  let y_rep = 1 / (v(rep_p) - v(rep_n))
  let c_main[k] = imag(y_main) / omega
  let c_rep[k] = imag(y_rep) / omega
  let g_main[k] = real(y_main)
  let g_rep[k] = real(y_rep)
  let k = k + 1
end

* errors of the replica against 6/11 of the main bank, in percent
let c_error = (c_rep / (ratio * c_main) - 1) * 100
let g_error = (g_rep / (ratio * g_main) - 1) * 100
let c_err_pct = vecmax(abs(c_error))
let g_err_pct = vecmax(abs(g_error))
let c0_diff_ff = (c_rep[0] - ratio * c_main[0]) * 1e15
let c_main_code0_ff = c_main[0] * 1e15
let c_main_code15_ff = c_main[15] * 1e15
print c_error g_error
print c_err_pct g_err_pct c0_diff_ff c_main_code0_ff c_main_code15_ff
.endc
.end
