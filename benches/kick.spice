* kick decay at q 15, bank codes 0 and 15

.include fixture.spice
.param emf_ac=0 itest_ac=0 qcode=15 mode=1
* 0.2 mA for 120 ps leaves about 10 mV across 2 to 3 pF
.param kick_amp=0.2m kick_at=2n kick_width=100p
.options reltol=1e-5
* trapezoidal at 8 ps, about 45 steps a period at bank code 0, because gear would damp the tank
* numerically and flatter the decay

.control
alterparam bank = 0
reset
tran 2p 50n 0 8p
write kick_b0.raw v(out_p) v(out_n)
destroy all

alterparam bank = 15
reset
tran 2p 50n 0 8p
write kick_b15.raw v(out_p) v(out_n)
destroy all
.endc
