* bench settings
.param bank=8 qcode=15 mode=1 replica_en=0
.param emf_ac=1 itest_ac=0 itest_rep_ac=0
.param tone_amp=0 tone_freq=2.4g
.param second_amp=0 second_freq=2.39g
.param kick_amp=0 kick_at=2n kick_width=100p
.param lg=10n
.param iref_scale=1
.param codes_from_zero=0 code_at=1n

.include drivers.spice

* ip supply through the bond wire
Vip vdd_ip 0 {vdd}
Lbond vdd_ip vdd_bond 1n
Rbond vdd_bond vdd 0.2 noisy=0

* bench supply for the mixer load and the reference
Vbench vdd_bench 0 {vdd}

* balun and 100 ohm source. The source's noise temperature is the circuit's plus source_dtemp, which
* lna.deck sets to 290 K less the corner's temperature, so the benches that run .noise see a 290 K
* source at every corner (row source_noise_temperature); plain decks, which run no .noise, leave it at 0.
.param source_dtemp=0
Vemf emf emf_second dc 0 ac {emf_ac} sin(0 {tone_amp} {tone_freq})
Vemf_second emf_second 0 sin(0 {second_amp} {second_freq})
Rsource emf primary 100 dtemp={source_dtemp}
Ebalun port_p port_n primary 0 1
Fbalun primary 0 Ebalun -1

* off-chip gate coils
Xgate_p port_p feed_p coil_two_loss l={lg} q=30
Xgate_n port_n feed_n coil_two_loss l={lg} q=30

* pin current probes
Vfeed_p feed_p rf_p 0
Vfeed_n feed_n rf_n 0

* tank test current and kick, differential into out_p
Itest out_n out_p dc 0 ac {itest_ac} pulse(0 {kick_amp} {kick_at} 20p 20p {kick_width} 1)
