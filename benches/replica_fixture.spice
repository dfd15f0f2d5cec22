* dorq_tank_lna replica fixture: the replica and the bias alone, for its long transients

.include ../spice/coils.spice
.include ../spice/dorq_replica.spice

.param bank=0 qcode=15 mode=1 replica_en=1 iref_scale=1 codes_from_zero=0 code_at=1n
.param itest_rep_ac=0
.include drivers.spice

* an ideal supply, since only the replica's own differential swing is read here
Vip vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

Xbias iref bias_p bias_n dac_ref vdd 0 dorq_bias
* the bias's gate feeds, which the input pair's gates load in the amplifier
Rgate_p bias_p 0 1g
Rgate_n bias_n 0 1g

Xreplica rep_p rep_n dac_ref bank0 bank1 bank2 bank3 q0 q1 q2 q3 replica_en osc_flag vdd 0 dorq_replica
* the loop's synchroniser flop and its wire
Cflag osc_flag 0 20f

Itest_rep rep_n rep_p dc 0 ac {itest_rep_ac}
