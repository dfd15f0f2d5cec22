* supply power at q 15, selective mode and during the search

.include fixture.spice
.param emf_ac=0 itest_ac=0 qcode=15 mode=1

.control
let supply = @vip[dc]
tran 20p 20n
meas tran supply_current avg i(vip) from=10n to=20n
let power_mw = -supply_current * supply * 1000
print power_mw

* the search: replica_en high turns the replica's tail on and the main tail off
alterparam replica_en = 1
reset
tran 20p 20n
meas tran search_current avg i(vip) from=10n to=20n
let search_power_mw = -search_current * supply * 1000
print search_power_mw
.endc
