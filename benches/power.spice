* supply power, selective mode at q 15

.include fixture.spice
.param emf_ac=0 itest_ac=0 qcode=15 mode=1

.tran 20p 20n
.meas tran supply_current avg i(vip) from=10n to=20n
.meas tran power_mw param='-supply_current*vdd*1000'
