* gate line step: 20 uA for 5 ns into the gate line of the cell alone, ptat iref

Vsupply vdd 0 {vdd}
Bref vdd iref I=50u*(temper+273.15)/300.15
Xdut iref bias_p bias_n dac_ref vdd 0 dorq_bias

* m1's gate capacitance on each feed
Cload_p bias_p 0 0.4p
Cload_n bias_n 0 0.4p

* the injection reaches into the cell by the gate line's hierarchical name
Istep 0 xdut.gate_line pulse(0 20u 20n 0.1n 0.1n 5n 1)

.control
tran 0.05n 400n
let line_mv = 1000 * v(xdut.gate_line)
meas tran settled_mv find line_mv at=19n
meas tran peak_mv max line_mv from=20n to=60n
meas tran low_mv min line_mv from=25n to=400n
meas tran late_high_mv max line_mv from=125n to=400n
meas tran late_low_mv min line_mv from=125n to=400n

* overshoot is the swing past the settled line, the residual the largest departure from 100 ns on,
* both over the pulse's excursion
let excursion_mv = peak_mv - settled_mv
let below_mv = settled_mv - low_mv
let overshoot_pct = 50 * (below_mv + abs(below_mv)) / excursion_mv
let high_mv = abs(late_high_mv - settled_mv)
let low_side_mv = abs(settled_mv - late_low_mv)
let residual_pct = 50 * (high_mv + low_side_mv + abs(high_mv - low_side_mv)) / excursion_mv
print settled_mv excursion_mv overshoot_pct residual_pct
.endc
