* dorq_tank_lna test fixture

.include ../spice/coils.spice
.include ../spice/dorq_replica.spice
.include ../spice/dorq_tank_lna.spice

.include setup.spice

* device under test
Xdut rf_p rf_n out_p out_n iref bank0 bank1 bank2 bank3 q0 q1 q2 q3 mode replica_en osc_flag vdd 0 dorq_tank_lna

* the loop's synchroniser flop and its wire
Cflag osc_flag 0 20f

.include mixer.spice

* replica test current, differential into the replica's tank nodes
Itest_rep xdut.rep_n xdut.rep_p dc 0 ac {itest_rep_ac}
