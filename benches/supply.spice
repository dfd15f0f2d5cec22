* supply impedance and ring-down at the ip's vdd, bank 8, q 14

.include fixture.spice
.param emf_ac=0 itest_ac=0 bank=8 qcode=14 mode=1

* ac current into vdd behind the bond wire, then a common-mode pulse into the tank
Isupply 0 vdd dc 0 ac 1
Icommon_p out_p 0 dc 0 pulse(0 1m 2n 20p 20p 200p 1)
Icommon_n out_n 0 dc 0 pulse(0 1m 2n 20p 20p 200p 1)

.control
ac lin 601 0.1g 6.1g
let z = mag(v(vdd))
meas ac z_max_ohm max z from=2.2g to=2.8g
let z_peak_ohm = vecmax(z)
let f_peak_ghz = vecmax(frequency * (z ge z_peak_ohm)) / 1e9
print z_max_ohm z_peak_ohm f_peak_ghz
destroy all

tran 2p 12n 0 4p
meas tran settled avg v(vdd) from=10n to=12n
let swing = abs(v(vdd) - settled)
meas tran peak max swing from=2n to=3n
meas tran late max swing from=3.22n to=12n
let ring_ratio = late / peak
print peak late ring_ratio
.endc
