* thermal noise of the gate feeds, ptat iref

Vsupply vdd 0 {vdd}
Bref vdd iref I=50u*(temper+273.15)/300.15
Xdut iref bias_p bias_n dac_ref vdd 0 dorq_bias

* the gate line's own noise is common to both feeds, so the difference holds the feeds alone
Itest_p 0 bias_p dc 0 ac 0.5
Itest_n bias_n 0 dc 0 ac 0.5
Bkelvin kelvin 0 v = temper + 273.15

.control
op
let kelvin = v(kelvin)
ac lin 1 1meg 1meg
let feed_kohm = real(v(bias_p) - v(bias_n)) / 1000
noise v(bias_p, bias_n) itest_p lin 1 1meg 1meg
setplot noise1
let feed_nv = 1e9 * onoise_spectrum / sqrt(2)
let thermal_nv = 1e9 * sqrt(4 * 1.380649e-23 * op1.kelvin * 1000 * ac1.feed_kohm)
let feed_kohm = ac1.feed_kohm
let feed_noise_ratio = feed_nv / thermal_nv
print feed_kohm feed_nv thermal_nv feed_noise_ratio
.endc
