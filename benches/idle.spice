* supply current with iref at zero, selective mode at q 15

.include fixture.spice
.param emf_ac=0 itest_ac=0 qcode=15 mode=1 iref_scale=0

.tran 10p 20n
.meas tran idle_current avg i(vip) from=10n to=20n
.meas tran idle_ua param='-idle_current*1e6'
