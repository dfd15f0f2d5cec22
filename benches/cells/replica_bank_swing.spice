* replica bank, differential capacitance at codes 0 and 15, 2.4 GHz

Vsupply vdd 0 {vdd}
Vlow low 0 0

Xcode0 p0 n0 low low low low vdd 0 dorq_replica_bank
Xcode15 p15 n15 vdd vdd vdd vdd vdd 0 dorq_replica_bank

* tank nodes held at vdd, as the coil's centre tap does
Rp0 p0 vdd 1meg
Rn0 n0 vdd 1meg
Rp15 p15 vdd 1meg
Rn15 n15 vdd 1meg

Itest0 n0 p0 dc 0 ac 1
Itest15 n15 p15 dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.4g 2.4g
let omega = 2 * pi * 2.4e9
let c_code0_ff = imag(1 / (v(p0) - v(n0))) / omega * 1e15
let c_code15_ff = imag(1 / (v(p15) - v(n15))) / omega * 1e15
let swing_ff = c_code15_ff - c_code0_ff
print c_code0_ff c_code15_ff swing_ff
.endc
.end
