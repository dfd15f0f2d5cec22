* dorq_tank_lna test fixture

.include ../spice/coils.spice
.include ../spice/dorq_tank_lna.spice

* bench settings
.param bank=8 qcode=15 mode=1
.param emf_ac=1 itest_ac=0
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

* balun, 100 ohm source at 290 K
Vemf emf emf_second dc 0 ac {emf_ac} sin(0 {tone_amp} {tone_freq})
Vemf_second emf_second 0 sin(0 {second_amp} {second_freq})
Rsource emf primary 100 temp=16.85
Ebalun port_p port_n primary 0 1
Fbalun primary 0 Ebalun -1

* off-chip gate coils
Xgate_p port_p rf_p coil_two_loss l={lg} q=30
Xgate_n port_n rf_n coil_two_loss l={lg} q=30

* device under test
Xdut rf_p rf_n out_p out_n iref bank0 bank1 bank2 bank3 q0 q1 q2 q3 mode vdd 0 dorq_tank_lna

* mixer switching pair as the load
Xmixer_p mixer_drain_p out_p mixer_tail 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
Xmixer_n mixer_drain_n out_n mixer_tail 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
Rmixer_p vdd_bench mixer_drain_p 500 noisy=0
Rmixer_n vdd_bench mixer_drain_n 500 noisy=0
Imixer mixer_tail 0 1m

* tank test current and kick, differential into out_p
Itest out_n out_p dc 0 ac {itest_ac} pulse(0 {kick_amp} {kick_at} 20p 20p {kick_width} 1)
