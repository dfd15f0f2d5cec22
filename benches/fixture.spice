* dorq_tank_lna test fixture

.include ../spice/coils.spice
.include ../spice/dorq_tank_lna.spice

.include setup.spice

* device under test
Xdut rf_p rf_n out_p out_n iref bank0 bank1 bank2 bank3 q0 q1 q2 q3 mode vdd 0 dorq_tank_lna

.include mixer.spice
