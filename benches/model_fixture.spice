* dorq_tank_lna model fixture

.include ../spice/coils.spice

.include setup.spice

* the model, whose tank carries the mixer load
Nmodel rf_p rf_n out_p out_n bank0 bank1 bank2 bank3 q0 q1 q2 q3 mode vdd 0 dorq_model
